// Real-number model of one split-array channel around the unchanged controller.
`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [5:0] tcode,
    input  real        vin,
    output logic [5:0] dout,
    output logic       dvalid,
    output logic       cmp_q,
    output logic       samp,
    output logic       arm_open,
    output logic       arm_close,
    output logic       sen,
    output logic [4:0] cm,
    output logic       cmt,
    output logic [4:0] cn,
    output logic       cmp,               // latch decision into the controller
    output logic       tracking,          // sampling switch conducts
    output real        top_v,             // split-array top plate
    output real        vin_sampled_v,     // vin at the last opening
    output real        charge_split_fc,   // drawn from vref over the last conversion
    output real        charge_binary_fc,
    output logic [5:0] binary_code        // code of the conventional array
);

    localparam real STROBE_DELAY = 1.5;   // ns after the rising edge
    localparam real TURN_OFF_LIMIT = 2.0; // ns after F0, where the benches step the input

    // PARAMETER FILE
    localparam int KEYS = 32;
    string key_names [0:KEYS-1] = '{
        "vref_v", "lsb_v",
        "cap_cm4_ff", "cap_cm3_ff", "cap_cm2_ff", "cap_cm1_ff", "cap_cm0_ff", "cap_cmt_ff",
        "cap_cn4_ff", "cap_cn3_ff", "cap_cn2_ff", "cap_cn1_ff", "cap_cn0_ff",
        "cap_fixed_ff",
        "tau_in000_ns", "tau_in022_ns", "tau_in045_ns", "tau_in068_ns", "tau_in090_ns",
        "pedestal_in000_mv", "pedestal_in022_mv", "pedestal_in045_mv", "pedestal_in068_mv",
        "pedestal_in090_mv",
        "aperture_in000_ps", "aperture_in022_ps", "aperture_in045_ps", "aperture_in068_ps",
        "aperture_in090_ps",
        "offset_mv", "noise_mv", "seed"
    };
    real key_values [0:KEYS-1];
    bit  key_seen   [0:KEYS-1];

    real    vref_v, lsb_v, cap_fixed_ff, offset_mv, noise_mv;
    real    tau_ns [0:4];        // at vin 0, 0.225, 0.45, 0.675 and 0.9 V
    real    pedestal_mv [0:4];
    real    aperture_ps [0:4];   // sampling instant of a ramp after F0, tracking lag included
    integer seed, binary_seed;
    bit     loaded = 1'b0;

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Decimal number, with fraction and exponent unless whole is set
    function automatic bit is_number(input string text, input bit whole);
        int i = 0;
        int digits = 0;
        int n = text.len();
        if (i < n && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < n && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (!whole && i < n && text[i] == ".") begin
            i++;
            while (i < n && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (!whole && i < n && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < n && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < n && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == n;
    endfunction

    task automatic read_parameters();
        string path, line, key, value, extra;
        int fd, fields, index, number;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "channel_model: no parameter file, give +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "channel_model: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            key = "";
            value = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s", key, value, extra);
            if (fields <= 0 || key == "")
                continue;
            index = -1;
            for (int k = 0; k < KEYS; k++)
                if (key_names[k] == key)
                    index = k;
            if (index < 0)
                $fatal(1, "channel_model: %s line %0d: unknown key %s", path, number, key);
            if (key_seen[index])
                $fatal(1, "channel_model: %s line %0d: key %s given twice", path, number, key);
            if (fields != 2)
                $fatal(1, "channel_model: %s line %0d: key %s needs exactly one value", path, number, key);
            if (!is_number(value, key == "seed"))
                $fatal(1, "channel_model: %s line %0d: value of %s is not a number: %s",
                       path, number, key, value);
            key_seen[index]   = 1'b1;
            key_values[index] = value.atoreal();
        end
        $fclose(fd);

        for (int k = 0; k < KEYS; k++)
            if (!key_seen[k])
                $fatal(1, "channel_model: %s: key %s missing", path, key_names[k]);
    endtask

    function automatic real value_of(input string key);
        for (int k = 0; k < KEYS; k++)
            if (key_names[k] == key)
                return key_values[k];
        $fatal(1, "channel_model: no key %s", key);
    endfunction

    // CONTROLLER
    sar_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .test      (test),
        .tcode     (tcode),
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

    // SAMPLING SWITCH
    // Closed by samp until arm_open and a low clock open it (F0), and by
    // arm_close and a low clock (F6). held is its complement: every plate sits
    // on ground whenever the switch conducts.
    assign tracking = (samp && !(arm_open && !clk)) || (arm_close && !clk);

    // ARRAYS
    // Array 0 is the split array: bit 10 to 6 cm4 to cm0, bit 5 cmt, bit 4 to 0
    // cn4 to cn0. Array 1 is the conventional binary array built from the same
    // capacitors: bit k has 2^k units (cm and cn of one weight together, cmt for
    // the unit), terminated by the same non-switching capacitance.
    localparam int SPLIT  = 0;
    localparam int BINARY = 1;

    real         cap_ff [0:1][0:10];
    real         cap_total_ff;
    logic [10:0] plates_up [0:1];   // plate at vref_v
    real         charge_fc [0:1];   // top-plate charge with every plate at ground
    real         top [0:1];
    real         drawn_fc [0:1];    // drawn from vref since the last closing

    integer      noise_uv;
    int          binary_strobes = 0;
    int          binary_bit = 0;    // capacitor under trial, 2^k units
    logic        binary_high = 1'b0;

    initial begin
        read_parameters();

        vref_v       = value_of("vref_v");
        lsb_v        = value_of("lsb_v");
        cap_fixed_ff = value_of("cap_fixed_ff");
        offset_mv    = value_of("offset_mv");
        noise_mv     = value_of("noise_mv");
        seed         = $rtoi(value_of("seed"));
        binary_seed  = seed + 7919;
        tau_ns      = '{value_of("tau_in000_ns"), value_of("tau_in022_ns"), value_of("tau_in045_ns"),
                        value_of("tau_in068_ns"), value_of("tau_in090_ns")};
        pedestal_mv = '{value_of("pedestal_in000_mv"), value_of("pedestal_in022_mv"),
                        value_of("pedestal_in045_mv"), value_of("pedestal_in068_mv"),
                        value_of("pedestal_in090_mv")};
        aperture_ps = '{value_of("aperture_in000_ps"), value_of("aperture_in022_ps"),
                        value_of("aperture_in045_ps"), value_of("aperture_in068_ps"),
                        value_of("aperture_in090_ps")};

        cap_ff[SPLIT][10] = value_of("cap_cm4_ff");
        cap_ff[SPLIT][9]  = value_of("cap_cm3_ff");
        cap_ff[SPLIT][8]  = value_of("cap_cm2_ff");
        cap_ff[SPLIT][7]  = value_of("cap_cm1_ff");
        cap_ff[SPLIT][6]  = value_of("cap_cm0_ff");
        cap_ff[SPLIT][5]  = value_of("cap_cmt_ff");
        cap_ff[SPLIT][4]  = value_of("cap_cn4_ff");
        cap_ff[SPLIT][3]  = value_of("cap_cn3_ff");
        cap_ff[SPLIT][2]  = value_of("cap_cn2_ff");
        cap_ff[SPLIT][1]  = value_of("cap_cn1_ff");
        cap_ff[SPLIT][0]  = value_of("cap_cn0_ff");
        for (int k = 0; k < 11; k++)
            cap_ff[BINARY][k] = 0.0;
        for (int k = 1; k < 6; k++)
            cap_ff[BINARY][k] = cap_ff[SPLIT][k + 5] + cap_ff[SPLIT][k - 1];
        cap_ff[BINARY][0] = cap_ff[SPLIT][5];

        cap_total_ff = cap_fixed_ff;
        for (int k = 0; k < 11; k++) begin
            if (cap_ff[SPLIT][k] < 0.0)
                $fatal(1, "channel_model: negative capacitance in the parameter file");
            cap_total_ff += cap_ff[SPLIT][k];
        end
        if (cap_fixed_ff < 0.0 || cap_total_ff <= 0.0)
            $fatal(1, "channel_model: cap_fixed_ff must be zero or more and the total above zero");
        foreach (tau_ns[i])
            if (tau_ns[i] <= 0.0)
                $fatal(1, "channel_model: tau must be above zero");
        if (noise_mv < 0.0)
            $fatal(1, "channel_model: noise_mv must be zero or more");

        for (int a = 0; a < 2; a++) begin
            plates_up[a] = '0;
            charge_fc[a] = 0.0;
            top[a]       = 0.0;
            drawn_fc[a]  = 0.0;
        end
        top_v            = 0.0;
        vin_sampled_v    = 0.0;
        charge_split_fc  = 0.0;
        charge_binary_fc = 0.0;
        loaded           = 1'b1;
    end

    // INPUT-DEPENDENT SWITCH TERMS
    // Linear between the inputs 0, 0.225, 0.45, 0.675 and 0.9 V, clamped outside
    // them. At ss_cold tau rises steeply only near 0.9 V, so three points would
    // overstate it over the upper half of the range.
    function automatic real between(input real level, input real at000, input real at022,
                                    input real at045, input real at068, input real at090);
        real x = (level < 0.0) ? 0.0 : (level > 0.9) ? 0.9 : level;
        if (x <= 0.225)
            return at000 + (at022 - at000) * x / 0.225;
        if (x <= 0.45)
            return at022 + (at045 - at022) * (x - 0.225) / 0.225;
        if (x <= 0.675)
            return at045 + (at068 - at045) * (x - 0.45) / 0.225;
        return at068 + (at090 - at068) * (x - 0.675) / 0.225;
    endfunction

    function automatic real tau_at(input real level);
        return between(level, tau_ns[0], tau_ns[1], tau_ns[2], tau_ns[3], tau_ns[4]);
    endfunction

    function automatic real pedestal_at(input real level);
        return between(level, pedestal_mv[0], pedestal_mv[1], pedestal_mv[2], pedestal_mv[3],
                       pedestal_mv[4]) / 1000.0;
    endfunction

    function automatic real aperture_at(input real level);
        return between(level, aperture_ps[0], aperture_ps[1], aperture_ps[2], aperture_ps[3],
                       aperture_ps[4]) / 1000.0;
    endfunction

    // CHARGE SHARING
    // Top-plate charge is conserved while the switch is open:
    //   top = (charge + vref_v * sum of C at vref) / C_total
    // A plate at vref after the event draws C * (vref - top_new) less what it
    // held before, C * (v_plate_old - top_old).
    task automatic set_plates(input int a, input logic [10:0] up);
        real top_new, drawn;
        real up_ff = 0.0;
        for (int k = 0; k < 11; k++)
            if (up[k])
                up_ff += cap_ff[a][k];
        top_new = (charge_fc[a] + vref_v * up_ff) / cap_total_ff;
        drawn = 0.0;
        for (int k = 0; k < 11; k++)
            if (up[k])
                drawn += cap_ff[a][k] * ((vref_v - top_new) - ((plates_up[a][k] ? vref_v : 0.0) - top[a]));
        drawn_fc[a] += drawn;
        top[a]       = top_new;
        plates_up[a] = up;
    endtask

    // TRACKING
    // The top plates relax toward vin with tau(vin) while the switch conducts.
    // vin is held between its own events, so each interval between them takes
    // the exact exponential step, and a moving input must be stepped by its
    // source every 10 ps or less until the switch has turned off
    // (channel_model_tb does). A fixed tick here would add nothing for a held
    // input and costs most of the run time.
    logic    conducting = 1'b0;     // top plates follow vin
    real     held_v = 0.0;          // top plate at the last turn-off, pedestal included
    realtime track_time = 0.0;
    real     track_vin = 0.0;

    task automatic advance();
        real decay;
        decay        = $exp(-($realtime - track_time) / tau_at(track_vin));
        top[SPLIT]   = track_vin + (top[SPLIT] - track_vin) * decay;
        top[BINARY]  = track_vin + (top[BINARY] - track_vin) * decay;
        track_time   = $realtime;
        track_vin    = vin;
        top_v        = top[SPLIT];
    endtask

    always @(vin)
        if (loaded && conducting)
            advance();

    // SWITCH EVENTS
    // Closing: the plates fall to ground first (held), which ends one
    // conversion's reference charge, then the top plate tracks vin.
    // Opening: the aperture is the instant after F0 at which a ramp input
    // equals the held value. A tracked ramp lags its input by tau, so the gate
    // turns off tau after that instant, and the top plate keeps its tracked
    // value plus the pedestal. Aperture, tau and pedestal are taken at the
    // input level at F0. The plates move only once the top plate is held.
    int      openings = 0;          // a closing cancels a turn-off still pending
    real     open_level;
    realtime turn_off_ns;
    event    opened;

    always @(tracking) begin
        wait (loaded);
        if (tracking === 1'b1) begin
            openings++;
            if (!conducting) begin
                for (int a = 0; a < 2; a++)
                    set_plates(a, '0);
                charge_split_fc  = drawn_fc[SPLIT];
                charge_binary_fc = drawn_fc[BINARY];
                drawn_fc       = '{0.0, 0.0};
                binary_strobes = 0;
                track_time     = $realtime;
                track_vin      = vin;
                conducting     = 1'b1;
            end
        end else if (tracking === 1'b0 && conducting) begin
            advance();
            vin_sampled_v = vin;
            open_level    = vin;
            turn_off_ns   = aperture_at(vin) + tau_at(vin);
            if (turn_off_ns < 0.0 || turn_off_ns > TURN_OFF_LIMIT)
                $fatal(1, "channel_model: at vin %.4f V the switch turns off %.4f ns after F0, outside 0 to %.1f ns",
                       vin, turn_off_ns, TURN_OFF_LIMIT);
            openings++;
            -> opened;
        end
        top_v = top[SPLIT];
    end

    always @(opened) begin : turn_off
        int opening;
        opening = openings;
        #(turn_off_ns);
        if (opening == openings && tracking === 1'b0) begin
            advance();
            conducting = 1'b0;
            for (int a = 0; a < 2; a++) begin
                top[a]       = top[a] + pedestal_at(open_level);
                charge_fc[a] = top[a] * cap_total_ff;
            end
            held_v = top[SPLIT];
            set_plates(SPLIT, {cm, cmt, cn});
            binary_open();
            top_v = top[SPLIT];
        end
    end

    always @(cm or cmt or cn)
        if (loaded && tracking === 1'b0 && !conducting) begin
            set_plates(SPLIT, {cm, cmt, cn});
            top_v = top[SPLIT];
        end

    // COMPARATOR
    // Strobed a fixed delay after each rising edge with sen high. It decides 1
    // when the top plate is above the reference by more than offset and noise.
    // The decision holds until the next strobe.
    initial cmp = 1'b0;

    always @(posedge clk)
        if (loaded && sen === 1'b1) begin
            #(STROBE_DELAY);
            noise_uv    = $dist_normal(seed, 0, $rtoi(noise_mv * 1000.0 + 0.5));
            cmp         = top[SPLIT] - vref_v > (offset_mv * 1000.0 + noise_uv) * 1e-6;
            noise_uv    = $dist_normal(binary_seed, 0, $rtoi(noise_mv * 1000.0 + 0.5));
            binary_high = top[BINARY] - vref_v > (offset_mv * 1000.0 + noise_uv) * 1e-6;
            binary_strobes++;
            if (binary_strobes == 6)
                binary_code = 6'd63 - (plates_up[BINARY][5:0] & ~{5'd0, binary_high});
        end

    // CONVENTIONAL BINARY ARRAY
    // MSB to vref at the opening. At each of F1 to F5 the capacitor under trial
    // returns to ground if its comparator found the top plate above the
    // reference, and the next one goes up.
    initial binary_code = 6'd0;

    task automatic binary_open();
        binary_strobes = 0;
        binary_bit     = 5;
        set_plates(BINARY, 11'b1 << 5);
    endtask

    always @(negedge clk)
        if (loaded && !conducting && binary_strobes >= 1 && binary_strobes <= 5
            && binary_bit == 6 - binary_strobes) begin
            logic [10:0] up;
            up = plates_up[BINARY];
            if (binary_high)
                up[binary_bit] = 1'b0;
            binary_bit--;
            up[binary_bit] = 1'b1;
            set_plates(BINARY, up);
        end

endmodule
