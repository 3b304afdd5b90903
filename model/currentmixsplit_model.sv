// Two-channel model

module currentmixsplit_model;
    localparam real STEP_S = 5.0e-9 / 128.0;
    localparam real LINE_MID_V = 1.35;
    localparam real LINE_SWING_V = 0.45;
    localparam int MAX_TONES = 8;

    logic clk = 1'b1;
    longint step_count = 0;
    real time_s, x;
    real parameter_value[string];
    int tone_count, record, mode;
    int held[2];
    real stop_s;

    // Input tones
    real tone_hz[MAX_TONES], tone_peak_v[MAX_TONES], tone_phase_rad[MAX_TONES];

    // Lo lines
    real lines_first_on_s, period_s, lines_duty, lines_rise_s, lines_fall_s, lines_c;

    // Channel parameters
    real first_on_s[2], duty[2], rise_s[2], fall_s[2], delay_s[2];
    real gain[2], cubic[2], leak[2], offset_v[2];
    real section1_hz[2], section1_q[2], section1_zero1[2], section1_zero2[2];
    real section2_hz[2], section2_q[2], section2_zero1[2], section2_zero2[2];
    real pole_hz[2];
    real c[2], out[2];

    function automatic real value_of(input string name);
        if (!parameter_value.exists(name)) $fatal(1, "parameter %s is missing", name);
        return parameter_value[name];
    endfunction

    // Read the parameter file
    task automatic read_parameters(input string path);
        int fd, count;
        string name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %e\n", name, value);
            if (count == 2) parameter_value[name] = value;
            else if (count > 0) $fatal(1, "unparsed line after %s in %s", name, path);
            else break;
        end
        $fclose(fd);
    endtask

    // Fill the model from the parameters
    task automatic apply_parameters();
        stop_s = value_of("stop_s");

        // Hold the channels as the mode register does: 0 normal, 1 channel-0 through, 2 channel-1 through
        mode = int'(value_of("mode"));
        case (mode)
            0: held = '{-1, -1};
            1: held = '{1, 0};
            2: held = '{0, 1};
            default: $fatal(1, "mode %0d is not 0, 1 or 2", mode);
        endcase
        tone_count = int'(value_of("tone_count"));
        if (tone_count < 0 || tone_count > MAX_TONES) $fatal(1, "tone_count %0d outside 0 to %0d", tone_count, MAX_TONES);
        for (int i = 0; i < tone_count; i++) begin
            tone_hz[i] = value_of($sformatf("tone%0d_hz", i));
            tone_peak_v[i] = value_of($sformatf("tone%0d_peak_v", i));
            tone_phase_rad[i] = value_of($sformatf("tone%0d_phase_rad", i));
        end
        period_s = value_of("period_s");
        lines_first_on_s = value_of("lines_first_on_s");
        lines_duty = value_of("lines_duty");
        lines_rise_s = value_of("lines_rise_s");
        lines_fall_s = value_of("lines_fall_s");
        for (int ch = 0; ch < 2; ch++) begin
            first_on_s[ch] = value_of($sformatf("ch%0d_first_on_s", ch));
            duty[ch] = value_of($sformatf("ch%0d_duty", ch));
            rise_s[ch] = value_of($sformatf("ch%0d_rise_s", ch));
            fall_s[ch] = value_of($sformatf("ch%0d_fall_s", ch));
            delay_s[ch] = value_of($sformatf("ch%0d_delay_s", ch));
            gain[ch] = value_of($sformatf("ch%0d_gain", ch));
            cubic[ch] = value_of($sformatf("ch%0d_cubic", ch));
            leak[ch] = value_of($sformatf("ch%0d_leak", ch));
            offset_v[ch] = value_of($sformatf("ch%0d_offset_v", ch));
            section1_hz[ch] = value_of($sformatf("ch%0d_section1_hz", ch));
            section1_q[ch] = value_of($sformatf("ch%0d_section1_q", ch));
            section1_zero1[ch] = value_of($sformatf("ch%0d_section1_zero1", ch));
            section1_zero2[ch] = value_of($sformatf("ch%0d_section1_zero2", ch));
            section2_hz[ch] = value_of($sformatf("ch%0d_section2_hz", ch));
            section2_q[ch] = value_of($sformatf("ch%0d_section2_q", ch));
            section2_zero1[ch] = value_of($sformatf("ch%0d_section2_zero1", ch));
            section2_zero2[ch] = value_of($sformatf("ch%0d_section2_zero2", ch));
            pole_hz[ch] = value_of($sformatf("ch%0d_pole_hz", ch));
        end
    endtask

    initial begin
        string parameter_path, record_path;
        if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=FILE");
        read_parameters(parameter_path);
        apply_parameters();
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "cannot write %s", record_path);
        $fwrite(record, "time v(xdut.lo_q) v(xdut.lo_qb) v(out0_p) v(out0_n) v(out1_p) v(out1_n)\n");
    end

    // Step the model
    always #1 clk = ~clk;
    always_ff @(posedge clk) step_count <= step_count + 1;

    // Sum the input tones
    always_comb begin
        time_s = real'(step_count) * STEP_S;
        x = 0.0;
        for (int i = 0; i < tone_count; i++)
            x += tone_peak_v[i] * $sin(2.0 * 3.14159265358979323846 * tone_hz[i] * time_s + tone_phase_rad[i]);
    end

    // Lo lines
    // lo_q rises through lo_qb where channel 0 commutes on; the lines carry the crossings only.
    chop_wave lines (.time_s, .first_on_s(lines_first_on_s), .period_s, .duty(lines_duty),
                     .rise_s(lines_rise_s), .fall_s(lines_fall_s), .delay_s(0.0), .c(lines_c));

    // Channels
    for (genvar ch = 0; ch < 2; ch++) begin : channel
        channel_model model (
            .clk, .held(held[ch]), .step_s(STEP_S), .time_s, .x,
            .first_on_s(first_on_s[ch]), .period_s, .duty(duty[ch]), .rise_s(rise_s[ch]),
            .fall_s(fall_s[ch]), .delay_s(delay_s[ch]),
            .gain(gain[ch]), .cubic(cubic[ch]), .leak(leak[ch]), .offset_v(offset_v[ch]),
            .section1_hz(section1_hz[ch]), .section1_q(section1_q[ch]),
            .section1_zero1(section1_zero1[ch]), .section1_zero2(section1_zero2[ch]),
            .section2_hz(section2_hz[ch]), .section2_q(section2_q[ch]),
            .section2_zero1(section2_zero1[ch]), .section2_zero2(section2_zero2[ch]),
            .pole_hz(pole_hz[ch]), .c(c[ch]), .out(out[ch]));
    end

    // Write one row per step
    // Rows go out on the falling clock, after the rising clock has moved every state.
    always @(negedge clk) begin
        $fwrite(record, "%.12e %.9e %.9e %.9e %.9e %.9e %.9e\n", time_s,
                LINE_MID_V + LINE_SWING_V * (2.0 * lines_c - 1.0), LINE_MID_V - LINE_SWING_V * (2.0 * lines_c - 1.0),
                0.5 * out[0], -0.5 * out[0], 0.5 * out[1], -0.5 * out[1]);
        if (time_s >= stop_s) begin
            $fclose(record);
            $finish;
        end
    end
endmodule
