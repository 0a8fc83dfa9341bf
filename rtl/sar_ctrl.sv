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

    logic [2:0] step;        // falling edge to come, 0 for F0 to 6 for F6
    logic       test_frame;  // mode taken at F0 for the whole frame
    logic [4:0] bits;        // d5 to d1 of the running frame
    logic [4:0] weight;      // one-hot control of the bit decided at this edge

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

    assign weight = 5'b10000 >> (step - 3'd1);

    // FALLING-EDGE REGISTERS
    // F0 is taken only once arm_open is high, so a reset released while the clock
    // is high still gives the first frame a full sampling period.
    // In test mode the capacitors stay put and dout carries the six
    // decisions of the frame, first strobe in bit 5.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= 3'd0;
            test_frame <= 1'b0;
            bits       <= 5'd0;
            samp       <= 1'b1;
            sen        <= 1'b0;
            cm         <= 5'd0;
            cmt        <= 1'b0;
            cn         <= 5'd0;
            dout       <= 6'd0;
            dvalid     <= 1'b0;
            cmp_q      <= 1'b0;
        end else begin
            cmp_q  <= cmp;
            dvalid <= 1'b0;

            case (step)
                3'd0: if (arm_open) begin
                    samp       <= 1'b0;
                    sen        <= 1'b1;
                    cmt        <= 1'b1;
                    cm         <= test ? trial_cm : 5'b11111;
                    cn         <= test ? trial_cn : 5'b00000;
                    test_frame <= test;
                    step       <= 3'd1;
                end

                3'd6: begin
                    dout   <= {bits, cmp};
                    dvalid <= 1'b1;
                    samp   <= 1'b1;
                    sen    <= 1'b0;
                    cm     <= 5'd0;
                    cmt    <= 1'b0;
                    cn     <= 5'd0;
                    step   <= 3'd0;
                end

                default: begin
                    bits <= {bits[3:0], cmp};
                    if (!test_frame) begin
                        cm <= cm & ~(weight & {5{cmp}});
                        cn <= cn | (weight & {5{~cmp}});
                    end
                    step <= step + 3'd1;
                end
            endcase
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
            arm_close <= (step == 3'd6);
        end
    end

endmodule
