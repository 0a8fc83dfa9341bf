// Self-checking testbench of sar_ctrl around an ideal array and comparator.
`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real PERIOD = 5.0;
    localparam real DECISION_DELAY = 1.0;  // strobe delay plus latch, after R
    localparam real SETTLE = 0.1;          // read point after an edge
    localparam real TIME_LIMIT = 1.0e5;    // ns

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       test = 1'b0;
    logic [5:0] tcode = 6'd0;

    logic       samp, arm_open, arm_close, sen, cmt, dvalid, cmp_q;
    logic [4:0] cm, cn;
    logic [5:0] dout;

    int passed = 0;
    int failed = 0;
    int unknown = 0;

    sar_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .test   (test),
        .tcode  (tcode),
        .samp      (samp),
        .arm_open  (arm_open),
        .arm_close (arm_close),
        .sen       (sen),
        .cm        (cm),
        .cmt       (cmt),
        .cn        (cn),
        .dout      (dout),
        .dvalid    (dvalid),
        .cmp_q     (cmp_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    `include "sar_ctrl_patterns.svh"

    // IDEAL ARRAY AND COMPARATOR
    // Voltages are in LSB. The top plate holds the input plus one LSB for
    // every unit at the reference, and the comparator trips at 64.
    real vin = 0.0;
    real held = 0.0;
    logic switch_on;

    // The switch of the channel: closed by samp unless arm_open and a low
    // clock open it (F0), and closed by arm_close and a low clock (F6).
    assign switch_on = (samp && !(arm_open && !clk)) || (arm_close && !clk);

    always @(switch_on or vin)
        if (switch_on)
            held = vin;

    bit latched;

    always @(posedge clk)
        if (sen === 1'b1) begin
            latched = held + units_at_reference(cm, cmt, cn) > 64.0;
            #(DECISION_DELAY) cmp = latched;
        end

    // REFERENCE SEQUENCE
    // The expected step and arm flags follow the frame independently of the design.
    // Step 7 is the wait for the closing edge after reset.
    int         step = 7;
    logic       armed = 1'b0;
    logic       closing = 1'b0;
    logic       released = 1'b0;
    bit         converted = 1'b0;  // a frame has ended since reset
    bit         started = 1'b0;    // reset has been applied once
    bit         frame_test = 1'b0;
    logic [5:0] frame_code = 6'd0;
    logic [5:0] decisions = 6'd0;
    logic [4:0] last_cm, last_cn;
    int         strobes = 0;
    logic       decision;          // cmp just before the falling edge
    int         index;             // falling edge being checked
    bit         taken;             // edge moved the frame on
    bit         result;            // edge registers a result
    logic [5:0] last_dout = 6'd0;
    logic [4:0] weight;
    logic [4:0] want_cm, want_cn;


    task automatic check_known(input string where);
        bit bad;
        // Icarus returns 1 for $isunknown of a concatenation inside a task,
        // so a reduction XOR, which is x for any x or z bit, is used instead.
        bad = (^{samp, arm_open, arm_close, sen, cm, cmt, cn, dout, dvalid, cmp_q}) === 1'bx;
        if (bad)
            unknown++;
        check(!bad, {"unknown output at ", where});
    endtask

    always @(negedge rst_n) begin
        step      = 7;
        armed     = 1'b0;
        closing   = 1'b0;
        released  = 1'b0;
        converted = 1'b0;
        started   = 1'b1;
        strobes   = 0;
        last_dout = 6'd0;
        #(SETTLE);
        check_known("reset");
        check({samp, arm_open, arm_close, sen, cm, cmt, cn, dout, dvalid, cmp_q}
              == {1'b0, 1'b0, 1'b0, 1'b0, 5'd0, 1'b0, 5'd0, 6'd0, 1'b0, 1'b0},
              "reset state");
        check(switch_on === 1'b0, "switch closed in reset");
    end

    always @(posedge clk) begin
        if (rst_n && started) begin
            armed    = (step == 0);
            closing  = (step == 6 || step == 7);
            released = (step == 7);
            if (sen === 1'b1)
                strobes++;
            if (step == 0)
                check(sen === 1'b0, "strobe enabled at R0");
            #(SETTLE);
            check_known("R");
            check(arm_open === armed, $sformatf("arm_open %b, expected %b", arm_open, armed));
            check(arm_close === closing, $sformatf("arm_close %b, expected %b", arm_close, closing));
        end
    end

    always @(negedge clk) begin
        if (rst_n && started) begin
            decision = cmp;
            index    = step;
            taken    = (step == 0) ? armed : (step == 7) ? released : 1'b1;
            result   = (index == 0) && taken && converted;
            if (index == 0 && taken) begin
                frame_test = test;
                frame_code = tcode;
            end
            if (index >= 1 && index <= 6)
                decisions = {decisions[4:0], decision};
            if (index == 6)
                converted = 1'b1;
            if (taken)
                step = (index >= 6) ? 0 : index + 1;
            #(SETTLE);

            check_known("F");
            check(cmp_q === decision, "cmp_q is not the decision before F");
            check(dvalid === result, $sformatf("dvalid %b after F%0d", dvalid, index));
            if (result)
                check(dout === decisions, $sformatf("dout %b, decisions %b", dout, decisions));
            else
                check(dout === last_dout, $sformatf("dout moved at F%0d", index));

            if (!taken) begin
                check(samp === 1'b0 && sen === 1'b0 && cm == 5'd0 && cn == 5'd0 && cmt === 1'b0,
                      "switch closed before arm_close");
                check(switch_on === 1'b0, "switch closed before arm_close");
            end else if (index == 0) begin
                if (frame_test)
                    {want_cm, want_cn} = trial_pattern(frame_code);
                else
                    {want_cm, want_cn} = {5'b11111, 5'b00000};
                check(samp === 1'b0 && sen === 1'b1 && cmt === 1'b1, "F0 controls");
                check(switch_on === 1'b0, "switch still closed after F0");
                check(cm === want_cm && cn === want_cn,
                      $sformatf("F0 pattern cm %b cn %b, expected %b %b", cm, cn, want_cm, want_cn));
                if (frame_test)
                    check(64 - units_at_reference(cm, cmt, cn) == ((frame_code == 0) ? 32 : frame_code),
                          $sformatf("test threshold of T = %0d", frame_code));
                strobes = 0;
            end else if (index <= 5) begin
                weight = 5'b10000 >> (index - 1);
                if (frame_test)
                    {want_cm, want_cn} = {last_cm, last_cn};
                else if (decision)
                    {want_cm, want_cn} = {last_cm & ~weight, last_cn};
                else
                    {want_cm, want_cn} = {last_cm, last_cn | weight};
                check(samp === 1'b0 && sen === 1'b1 && cmt === 1'b1, $sformatf("F%0d controls", index));
                check(cm === want_cm && cn === want_cn,
                      $sformatf("F%0d cm %b cn %b, expected %b %b", index, cm, cn, want_cm, want_cn));
            end else begin
                check(samp === 1'b1 && sen === 1'b0 && cm === 5'd0 && cn === 5'd0 && cmt === 1'b0,
                      $sformatf("F%0d controls", index));
                check(switch_on === 1'b1, $sformatf("switch still open after F%0d", index));
                if (index == 6)
                    check(strobes == 6, $sformatf("%0d strobes in the frame", strobes));
            end
            {last_cm, last_cn} = {cm, cn};
            last_dout = dout;
        end
    end

    // DVALID TIMING
    realtime last_fall = 0.0;
    realtime last_valid = -1.0;
    realtime last_reset = 0.0;

    always @(negedge clk)
        last_fall = $realtime;

    always @(negedge rst_n)
        last_reset = $realtime;

    always @(posedge dvalid) begin
        check(clk === 1'b0 && $realtime - last_fall < 0.001, "dvalid rises away from a falling edge");
        if (last_valid > last_reset)
            check($realtime - last_valid > 7.0 * PERIOD - 0.001
                  && $realtime - last_valid < 7.0 * PERIOD + 0.001,
                  $sformatf("dvalid period %0.2f ns", $realtime - last_valid));
        last_valid = $realtime;
    end

    always @(negedge dvalid)
        if (rst_n)
            check($realtime - last_valid > PERIOD - 0.001 && $realtime - last_valid < PERIOD + 0.001,
                  $sformatf("dvalid width %0.2f ns", $realtime - last_valid));

    // WATCHDOG
    // A design that never finishes a frame stops the run here.
    int idle_cycles = 0;

    always @(posedge clk) begin
        idle_cycles = (dvalid === 1'b1 || rst_n !== 1'b1) ? 0 : idle_cycles + 1;
        if (idle_cycles > 4 * 7) begin
            check(1'b0, "no result within four frames");
            $fatal(0, "sar_ctrl testbench stalled");
        end
    end

    // A frame that never opens the switch would leave the stimulus waiting
    // while dvalid keeps the watchdog quiet.
    initial begin
        #(TIME_LIMIT);
        check(1'b0, "still running at the time limit");
        $fatal(0, "sar_ctrl testbench ran past its time limit");
    end

    // STIMULUS
    // Inputs for a frame are set while the switch is closed. Once it opens,
    // the input, mode and trial code move to decoy values, so a result that
    // follows them after F0 shows up as a wrong code. The result comes at the
    // next frame's F0, which has sampled the decoy.
    task automatic convert(input real level, input bit mode, input logic [5:0] code,
                           output logic [5:0] result);
        vin   = level;
        test  = mode;
        tcode = code;
        @(negedge samp);
        #1.0;
        vin   = 63.5 - level;
        test  = !mode;
        tcode = ~code;
        @(posedge dvalid);
        #(SETTLE) result = dout;
    endtask

    task automatic expect_code(input real level, input int code);
        logic [5:0] result;
        convert(level, 1'b0, 6'd0, result);
        check(result == code, $sformatf("vin %0.2f LSB gave %0d, expected %0d", level, result, code));
    endtask

    initial begin
        logic [5:0] result;
        int threshold;

        // Power-up, then reset released while the clock is high
        #1.0 rst_n = 1'b0;
        #(3 * PERIOD) @(posedge clk);
        #1.0 rst_n = 1'b1;
        expect_code(40.5, 40);

        // Every code at its centre and near both edges
        for (int n = 0; n < 64; n++)
            expect_code(n + 0.5, n);
        for (int n = 0; n < 64; n++) begin
            expect_code(n + 0.03, n);
            expect_code(n + 0.97, n);
        end

        // Test mode, both sides of every threshold
        for (int t = 0; t < 64; t++) begin
            threshold = (t == 0) ? 32 : t;
            convert(threshold - 0.25, 1'b1, t[5:0], result);
            check(result == 6'b000000, $sformatf("T = %0d below threshold gave %b", t, result));
            convert(threshold + 0.25, 1'b1, t[5:0], result);
            check(result == 6'b111111, $sformatf("T = %0d above threshold gave %b", t, result));
        end

        // Back to conversion after test mode
        expect_code(17.5, 17);

        // Reset in the middle of a conversion, released while the clock is low
        vin = 50.5;
        @(negedge samp);
        repeat (3) @(negedge clk);
        #1.0 rst_n = 1'b0;
        #(2 * PERIOD) @(negedge clk);
        #1.0 rst_n = 1'b1;
        expect_code(5.5, 5);

        // Reset in test mode, released while the clock is high
        test  = 1'b1;
        tcode = 6'd20;
        @(negedge samp);
        repeat (2) @(negedge clk);
        #0.5 rst_n = 1'b0;
        #(PERIOD) @(posedge clk);
        #0.5 rst_n = 1'b1;
        convert(20.25, 1'b1, 6'd20, result);
        check(result == 6'b111111, "test mode after reset");
        expect_code(61.5, 61);

        repeat (3) @(negedge clk);
        if (failed != 0)
            $fatal(0, "sar_ctrl testbench failed");
        $finish(0);
    end

    final begin
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
