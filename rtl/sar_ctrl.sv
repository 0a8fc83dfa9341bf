// Successive-approximation controller of one split-array channel.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       test,
    input  logic [5:0] tcode,
    output logic       samp,
    output logic       arm_open,
    output logic       arm_close,
    output logic       sen,
    output logic [4:0] cm,
    output logic       cmt,
    output logic [4:0] cn,
    output logic [5:0] dout,
    output logic       dvalid,
    output logic       cmp_q
);

    logic [2:0] step;        // falling edge to come, 0 for F0 to 6 for F6, 7 after reset
    logic       test_frame;  // mode taken at F0 for the whole frame
    logic [4:0] history;     // last five decisions, shifted in from cmp_q
    logic       converted;   // a frame has ended since reset

    // TRIAL PATTERN
    // T = 0 would need 64 units at the reference, one more than the array
    // has, so it is taken as T = 32 and gives the hold pattern.
    logic [5:0] trial;
    logic [4:0] below;       // bit j-1 set when T has a set bit under bit j
    logic [4:0] trial_cm;
    logic [4:0] trial_cn;

    assign trial    = (tcode == 6'd0) ? 6'd32 : tcode;
    assign below    = {|trial[4:0], |trial[3:0], |trial[2:0], |trial[1:0], trial[0]};
    assign trial_cm = ~(below & trial[5:1]);
    assign trial_cn = below & ~trial[5:1];

    // NEXT STATE AHEAD OF THE DECISION
    // Everything but cmp is formed from registers during the cycle. At the edge
    // only the bit being decided takes cmp, and it does so through one gate.
    // Before its decision a bit of a normal frame has cm high and cn low, and
    // both take the inverse of cmp.
    // armed, a copy of arm_open, marks F0 by itself at a falling edge, because it
    // was set at the rising edge from step 0 and step has not moved since. It
    // comes from the rising edge, so it only selects in the last mux ahead of
    // each gate, and it is a register of its own so that the output port's load
    // stays off this half-cycle path.
    logic       finish;      // F6
    logic       waiting;     // reset released, switch not yet closed
    logic       released;    // arm_close set from step 7
    logic       closing;     // F6, or the closing edge after reset
    logic [2:0] step_run;    // next step outside F0
    logic [4:0] take;        // cm[j] and cn[j] take the decision
    logic [4:0] cm_clear;    // cm[j] goes low when not taking it
    logic [4:0] cn_clear;
    logic [4:0] cm_next;
    logic [4:0] cn_next;
    logic       armed;
    logic [4:0] cm_start;    // clear at F0
    logic [4:0] cn_start;
    logic [4:0] cm_run;      // clear at the other edges
    logic [4:0] cn_run;

    sar_ctrl_flag arm_copy (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (step == 3'd0),
        .q     (armed)
    );

    // RESET RELEASE
    // Step 7 holds until a rising edge has set arm_close, so that the switch
    // closes on a falling edge from arm_close as at F6, whichever clock level
    // reset is released on.
    sar_ctrl_flag release_copy (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (step == 3'd7),
        .q     (released)
    );

    assign finish   = (step == 3'd6);
    assign waiting  = (step == 3'd7);
    assign closing  = finish || (waiting && released);
    assign step_run = (step == 3'd0 || closing) ? 3'd0 : waiting ? 3'd7 : step + 3'd1;
    assign take     = test_frame ? 5'd0 :
                      {step == 3'd1, step == 3'd2, step == 3'd3, step == 3'd4, step == 3'd5};

    assign cm_start = test ? ~trial_cm : 5'b00000;
    assign cn_start = test ? ~trial_cn : 5'b11111;
    assign cm_run   = ~take & (finish ? 5'b11111 : ~cm);
    assign cn_run   = ~take & (finish ? 5'b11111 : ~cn);

    for (genvar j = 0; j < 5; j++) begin : decide
        sar_ctrl_pick cm_pick (
            .select (armed),
            .one    (cm_start[j]),
            .zero   (cm_run[j]),
            .y      (cm_clear[j])
        );
        sar_ctrl_pick cn_pick (
            .select (armed),
            .one    (cn_start[j]),
            .zero   (cn_run[j]),
            .y      (cn_clear[j])
        );
        sar_ctrl_take_inverted cm_gate (
            .cmp   (cmp),
            .take  (take[j]),
            .clear (cm_clear[j]),
            .d     (cm_next[j])
        );
        sar_ctrl_take_inverted cn_gate (
            .cmp   (cmp),
            .take  (take[j]),
            .clear (cn_clear[j]),
            .d     (cn_next[j])
        );
    end

    // FALLING-EDGE REGISTERS
    // Reset holds the switch open, so the first frame after release starts
    // with a closing edge that registers no result.
    // The result is taken at the F0 after F6, when the last decision has been
    // in cmp_q for a cycle, so dout stays out of the decision path. dout and
    // dvalid find F0 from step 0, which keeps their loads off armed. In test
    // mode the capacitors stay put and dout carries the six decisions of the
    // frame, first strobe in bit 5.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= 3'd7;
            test_frame <= 1'b0;
            history    <= 5'd0;
            converted  <= 1'b0;
            samp       <= 1'b0;
            sen        <= 1'b0;
            cm         <= 5'd0;
            cmt        <= 1'b0;
            cn         <= 5'd0;
            dout       <= 6'd0;
            dvalid     <= 1'b0;
            cmp_q      <= 1'b0;
        end else begin
            cmp_q    <= cmp;
            history  <= {history[3:0], cmp_q};
            cm       <= cm_next;
            cn       <= cn_next;
            dvalid   <= (step == 3'd0) && converted;

            step     <= armed ? 3'd1 : step_run;

            if (finish)
                converted <= 1'b1;

            if (armed) begin
                samp       <= 1'b0;
                sen        <= 1'b1;
                cmt        <= 1'b1;
                test_frame <= test;
            end else if (closing) begin
                samp <= 1'b1;
                sen  <= 1'b0;
                cmt  <= 1'b0;
            end

            if (step == 3'd0 && converted)
                dout <= {history, cmp_q};
        end
    end

    // RISING-EDGE ARM FLAGS
    // The switch opens on the falling edge after arm_open is set (F0) and
    // closes on the falling edge after arm_close is set (F6), so neither
    // edge waits for a register. Two flags are needed because the same
    // samp and clock levels must close the switch at F6 and keep it open
    // after F0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_open  <= 1'b0;
            arm_close <= 1'b0;
        end else begin
            arm_open  <= (step == 3'd0);
            arm_close <= (step == 3'd6) || (step == 3'd7);
        end
    end

endmodule

// The cells between cmp and the registers are kept whole through synthesis,
// so that the decision crosses one cell and the rest of the logic is settled
// ahead of it.

// d = take ? ~cmp : ~clear, with clear low whenever take is high
(* keep_hierarchy *)
module sar_ctrl_take_inverted (
    input  logic cmp,
    input  logic take,
    input  logic clear,
    output logic d
);
    assign d = !((cmp && take) || clear);
endmodule

// The last mux ahead of a decision gate, so that armed selects late
(* keep_hierarchy *)
module sar_ctrl_pick (
    input  logic select,
    input  logic one,
    input  logic zero,
    output logic y
);
    assign y = select ? one : zero;
endmodule

// A rising-edge register kept apart from the port that it copies
(* keep_hierarchy *)
module sar_ctrl_flag (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 1'b0;
        else
            q <= d;
endmodule
