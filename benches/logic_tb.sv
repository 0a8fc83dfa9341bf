// Self-checking bench of the controller inside the real-number channel model.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 5.0;
    localparam real STROBE_DELAY = 1.5;   // the model's, after R
    localparam real SETTLE = 0.1;         // read point after an edge
    localparam real VREF = 0.9;
    localparam real LSB = VREF / 64.0;
    localparam real TIME_LIMIT = 1.0e6;   // ns

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic [5:0] tcode = 6'd0;
    real        vin = 0.0;

    logic [5:0] dout, binary_code;
    logic       dvalid, cmp_q, samp, arm_open, arm_close, sen, cmt, cmp, tracking;
    logic [4:0] cm, cn;
    real        top_v, vin_sampled_v, charge_split_fc, charge_binary_fc;

    channel_model model (.*);

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    `include "sar_ctrl_patterns.svh"


    realtime last_fall = 0.0;
    realtime last_rise = 0.0;
    realtime last_valid = -1.0;
    realtime last_reset = -1.0;

    // A reset on the edge itself, or while its results settle, voids the
    // edge's checks; the reset state is checked on its own.
    function automatic bit reset_since(input realtime ago);
        return rst_n !== 1'b1 || last_reset >= $realtime - ago;
    endfunction

    // REFERENCE SEQUENCE
    // The expected step, arm flags and controls follow the frame independently
    // of the design. Step 7 is the wait for the closing edge after reset.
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
    logic [5:0] frame_decisions;   // cmp_q after F1 to F6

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
        check({samp, arm_open, arm_close, sen, cm, cmt, cn, dout, dvalid, cmp_q}
              === {1'b0, 1'b0, 1'b0, 1'b0, 5'd0, 1'b0, 5'd0, 6'd0, 1'b0, 1'b0},
              "reset state");
        check(tracking === 1'b0, "switch closed during reset");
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
            if (!reset_since(SETTLE)) begin
                check(arm_open === armed, $sformatf("arm_open %b, expected %b", arm_open, armed));
                check(arm_close === closing, $sformatf("arm_close %b, expected %b", arm_close, closing));
            end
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
            if (!reset_since(SETTLE)) begin
                check(cmp_q === decision, "cmp_q is not the decision before F");
                if (taken && index >= 1 && index <= 6)
                    frame_decisions = {frame_decisions[4:0], cmp_q};
                check(dvalid === result, $sformatf("dvalid %b after F%0d", dvalid, index));
                if (result)
                    check(dout === decisions, $sformatf("dout %b, decisions %b", dout, decisions));
                else
                    check(dout === last_dout, $sformatf("dout moved at F%0d", index));

                if (!taken) begin
                    check(samp === 1'b0 && sen === 1'b0 && cm === 5'd0 && cn === 5'd0 && cmt === 1'b0,
                          "switch closed before arm_close");
                    check(tracking === 1'b0, "switch closed before arm_close");
                end else if (index == 0) begin
                    if (frame_test)
                        {want_cm, want_cn} = trial_pattern(frame_code);
                    else
                        {want_cm, want_cn} = {5'b11111, 5'b00000};
                    check(samp === 1'b0 && sen === 1'b1 && cmt === 1'b1, "F0 controls");
                    check(tracking === 1'b0, "switch still closed after F0");
                    check(cm === want_cm && cn === want_cn,
                          $sformatf("F0 pattern cm %b cn %b, expected %b %b", cm, cn, want_cm, want_cn));
                    if (frame_test)
                        check(64 - units_at_reference(cm, cmt, cn) == ((frame_code == 0) ? 32 : frame_code),
                              $sformatf("test threshold of T %0d", frame_code));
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
                    check(tracking === 1'b0, $sformatf("switch closed after F%0d", index));
                    check(cm === want_cm && cn === want_cn,
                          $sformatf("F%0d cm %b cn %b, expected %b %b", index, cm, cn, want_cm, want_cn));
                end else begin
                    check(samp === 1'b1 && sen === 1'b0 && cm === 5'd0 && cn === 5'd0 && cmt === 1'b0,
                          $sformatf("F%0d controls", index));
                    check(tracking === 1'b1, $sformatf("switch still open after F%0d", index));
                    if (index == 6)
                        check(strobes == 6, $sformatf("%0d strobes in the frame", strobes));
                end
                {last_cm, last_cn} = {cm, cn};
            end
            last_dout = dout;
        end
    end

    // EDGE TIMING
    // dvalid and cmp_q move only on a falling edge, and the latch only a strobe
    // delay after a rising edge.
    always @(negedge clk)
        last_fall = $realtime;

    always @(posedge clk)
        last_rise = $realtime;

    always @(negedge rst_n)
        last_reset = $realtime;

    always @(cmp_q)
        if (rst_n === 1'b1 && started)
            check(clk === 1'b0 && $realtime == last_fall,
                  $sformatf("cmp_q moved %0.3f ns after a falling edge", $realtime - last_fall));

    always @(cmp)
        if (rst_n === 1'b1 && started)
            check($realtime - last_rise > STROBE_DELAY - 0.001 && $realtime - last_rise < STROBE_DELAY + 0.001,
                  $sformatf("decision moved %0.3f ns after a rising edge", $realtime - last_rise));

    always @(posedge dvalid) begin
        check(clk === 1'b0 && $realtime == last_fall, "dvalid rises away from a falling edge");
        if (last_valid > last_reset)
            check($realtime - last_valid > 7.0 * PERIOD - 0.001
                  && $realtime - last_valid < 7.0 * PERIOD + 0.001,
                  $sformatf("dvalid period %0.2f ns", $realtime - last_valid));
        last_valid = $realtime;
    end

    always @(negedge dvalid)
        if (rst_n)
            check(clk === 1'b0 && $realtime == last_fall
                  && $realtime - last_valid > PERIOD - 0.001 && $realtime - last_valid < PERIOD + 0.001,
                  $sformatf("dvalid width %0.2f ns", $realtime - last_valid));

    // WATCHDOG
    // A design that never finishes a frame stops the run here, without a summary.
    int idle_cycles = 0;

    always @(posedge clk) begin
        idle_cycles = (dvalid === 1'b1 || rst_n !== 1'b1) ? 0 : idle_cycles + 1;
        if (idle_cycles > 4 * 7)
            $fatal(1, "logic_tb: no result within four frames at %0.2f ns", $realtime);
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "logic_tb: still running at %0.0f ns", TIME_LIMIT);
    end

    // STIMULUS
    // Inputs for a frame are set while the switch conducts. Once it opens, the
    // input, mode and trial code move to decoy values, so a result that follows
    // them after F0 shows up as a wrong code.
    task automatic convert(input real level_lsb, input bit mode, input logic [5:0] code,
                           output logic [5:0] result, output logic [5:0] registered);
        vin   = level_lsb * LSB;
        test  = mode;
        tcode = code;
        @(negedge tracking);
        #1.0;
        vin   = VREF - vin;
        test  = !mode;
        tcode = ~code;
        @(posedge dvalid);
        #(SETTLE);
        result     = dout;
        registered = frame_decisions;
    endtask

    task automatic expect_code(input real level_lsb, input int code);
        logic [5:0] result, registered;
        convert(level_lsb, 1'b0, 6'd0, result, registered);
        check(result == code, $sformatf("vin %0.2f LSB gave %0d, expected %0d", level_lsb, result, code));
        check(registered == result, $sformatf("cmp_q gave %b in the frame of code %0d", registered, code));
    endtask

    task automatic expect_trial(input int t, input real level_lsb, input logic [5:0] want);
        logic [5:0] result, registered;
        convert(level_lsb, 1'b1, t[5:0], result, registered);
        check(result === want, $sformatf("T %0d at %0.2f LSB gave dout %b, expected %b", t, level_lsb, result, want));
        check(registered === want,
              $sformatf("T %0d at %0.2f LSB gave cmp_q %b, expected %b", t, level_lsb, registered, want));
    endtask

    // Reset asserted on frame edge number edge (R0, F0, R1, F1 ... R6, F6) or
    // just after it, released on a high or low clock, then the next full frame
    // checked. dvalid rises at F0, twelve edges after R0.
    task automatic reset_at(input int edge_number, input real delay, input bit release_high);
        vin  = 20.5 * LSB;
        test = 1'b0;
        @(posedge dvalid);
        repeat ((edge_number + 12) % 14 + 1) @(clk);
        #(delay) rst_n = 1'b0;
        #(2 * PERIOD);
        if (release_high)
            @(posedge clk);
        else
            @(negedge clk);
        #1.0 rst_n = 1'b1;
        expect_code(43.5 - edge_number, 43 - edge_number);
    endtask

    initial begin
        int threshold;

        // Power-up, then reset released while the clock is high
        #1.0 rst_n = 1'b0;
        #(3 * PERIOD) @(posedge clk);
        #1.0 rst_n = 1'b1;
        expect_code(40.5, 40);

        // Every code at its centre and just inside both transitions
        for (int n = 0; n < 64; n++)
            expect_code(n + 0.5, n);
        for (int n = 0; n < 64; n++) begin
            expect_code(n + 0.02, n);
            expect_code(n + 0.98, n);
        end

        // Test mode, half an LSB either side of every threshold
        for (int t = 0; t < 64; t++) begin
            threshold = (t == 0) ? 32 : t;
            expect_trial(t, threshold - 0.5, 6'b000000);
            expect_trial(t, threshold + 0.5, 6'b111111);
        end

        // Back to conversion after test mode
        expect_code(17.5, 17);

        // Reset at every edge of a frame
        for (int e = 0; e < 14; e++) begin
            reset_at(e, 0.0, e % 2);
            reset_at(e, SETTLE, !(e % 2));
        end

        // Reset in test mode
        test  = 1'b1;
        tcode = 6'd20;
        @(negedge tracking);
        repeat (2) @(negedge clk);
        #0.5 rst_n = 1'b0;
        #(PERIOD) @(posedge clk);
        #0.5 rst_n = 1'b1;
        expect_trial(20, 20.5, 6'b111111);
        expect_code(61.5, 61);

        repeat (3) @(negedge clk);
        $display("logic_tb: %0d checks passed", passed);
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
