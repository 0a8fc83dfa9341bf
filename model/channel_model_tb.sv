// Stepped or sine input into the channel model, one record line a conversion.
`timescale 1ns / 1ps

module channel_model_tb;

    localparam real PERIOD = 5.0;
    localparam real RESET_TIME = 12.0;
    localparam real STEP_DELAY = 2.0;     // after F0, while the switch is open
    localparam real SINE_STEP = 0.01;
    localparam int  FRAME_LIMIT = 20;     // clock cycles without a result

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic [5:0] tcode = 6'd0;
    real        vin = 0.0;

    logic [5:0] dout, binary_code;
    logic       dvalid, cmp_q, samp, arm_open, arm_close, sen, cmt, cmp, tracking;
    logic [4:0] cm, cn;
    real        top_v, vin_sampled_v, charge_split_fc, charge_binary_fc;

    channel_model model (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial #(RESET_TIME) rst_n = 1'b1;

    // MODE
    string steps_path, record_path;
    real   sine_amplitude_v, sine_offset_v, sine_hz;
    real   sine_delay_ns = 0.0;
    int    conversions;
    bit    sine_mode;
    real   levels [$];
    int    record_fd;
    int    recorded = 0;
    int    frames = 0;

    function automatic real sine_at(input realtime t);
        return sine_offset_v
               + sine_amplitude_v * $sin(2.0 * 3.141592653589793 * sine_hz * (t - sine_delay_ns) * 1e-9);
    endfunction

    task automatic read_levels(input string path);
        int fd, number;
        string line, value, extra;
        real level;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "channel_model_tb: cannot open %s", path);
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            value = "";
            extra = "";
            if ($sscanf(line, "%s %s", value, extra) <= 0)
                continue;
            if ($sscanf(line, "%s %s", value, extra) != 1 || $sscanf(value, "%f", level) != 1
                || !model.is_number(value, 1'b0))
                $fatal(1, "channel_model_tb: %s line %0d is not one level in V", path, number);
            levels.push_back(level);
        end
        $fclose(fd);
        if (levels.size() < 2)
            $fatal(1, "channel_model_tb: %s needs a discarded level and at least one more", path);
    endtask

    initial begin
        bit have_steps;
        int sine_args;

        have_steps = $value$plusargs("steps=%s", steps_path);
        sine_args = $value$plusargs("sine_amplitude_v=%f", sine_amplitude_v)
                      + $value$plusargs("sine_offset_v=%f", sine_offset_v)
                      + $value$plusargs("sine_hz=%f", sine_hz)
                      + $value$plusargs("conversions=%d", conversions);
        if ($value$plusargs("sine_delay_ns=%f", sine_delay_ns) && have_steps)
            $fatal(1, "channel_model_tb: +sine_delay_ns needs a sine");

        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "channel_model_tb: no record file, give +record=FILE");
        if (have_steps == (sine_args != 0))
            $fatal(1, "channel_model_tb: give either +steps=FILE or the four sine arguments");
        sine_mode = !have_steps;
        if (sine_mode && (sine_args != 4 || conversions < 1 || sine_hz <= 0.0))
            $fatal(1, "channel_model_tb: a sine needs +sine_amplitude_v, +sine_offset_v, +sine_hz above 0 and +conversions of 1 or more");
        if (!sine_mode) begin
            read_levels(steps_path);
            conversions = levels.size() - 1;
        end

        record_fd = $fopen(record_path, "w");
        if (record_fd == 0)
            $fatal(1, "channel_model_tb: cannot write %s", record_path);

        // The model reads vin only while its switch conducts, which lasts past
        // F0 by the aperture and tau, so the sine is stepped only then.
        if (sine_mode) begin
            forever begin
                vin = sine_at($realtime);
                if (model.conducting === 1'b0)
                    @(posedge model.conducting);
                else
                    #(SINE_STEP);
            end
        end else begin
            // Reset holds the switch open, and its first opening follows
            // the closing edge after release.
            vin = levels[0];
            wait (tracking === 1'b1);
            for (int i = 1; i < levels.size(); i++) begin
                @(negedge tracking);
                #(STEP_DELAY);
                if (model.conducting !== 1'b0)
                    $fatal(1, "channel_model_tb: the switch still conducts %.1f ns after F0", STEP_DELAY);
                vin = levels[i];
            end
        end
    end

    // RECORDS
    // dout comes at the F0 after the frame, when the switch has opened on the
    // next sample, so the frame's own sample is kept from its closing edge.
    realtime opened = 0.0;
    realtime converted_opened = 0.0;
    real     converted_v = 0.0;
    real     converted_held = 0.0;

    always @(negedge tracking)
        opened = $realtime;

    always @(posedge tracking) begin
        converted_opened = opened;
        converted_v      = vin_sampled_v;
        converted_held   = model.held_v;
    end

    always @(posedge dvalid) begin
        #0.1;
        if (frames > 0) begin
            $fwrite(record_fd, "%0d %0d %.6f %.6f %.6f %.6f %.3f\n", recorded, dout,
                    sine_mode ? sine_at(converted_opened) : converted_v, charge_split_fc, charge_binary_fc,
                    converted_held, converted_opened);
            recorded++;
        end
        frames++;
        if (recorded == conversions) begin
            $fwrite(record_fd, "end %0d\n", recorded);
            $fclose(record_fd);
            $finish(0);
        end
    end

    // WATCHDOG
    int idle_cycles = 0;

    always @(posedge clk) begin
        idle_cycles = (dvalid === 1'b1 || !rst_n) ? 0 : idle_cycles + 1;
        if (idle_cycles > FRAME_LIMIT)
            $fatal(1, "channel_model_tb: no result for %0d cycles", FRAME_LIMIT);
    end

endmodule
