// Channel model

// Chopping waveform
// c is 1 while the channel is on. Each edge is a linear ramp centred on the channel's lo
// crossing, moved by the channel's own commutation delay.
module chop_wave (
    input  real time_s,
    input  real first_on_s,
    input  real period_s,
    input  real duty,
    input  real rise_s,
    input  real fall_s,
    input  real delay_s,
    output real c
);
    real phase, to_on, to_off, on_ramp, off_ramp;

    function automatic real clamp(input real value);
        return value < 0.0 ? 0.0 : (value > 1.0 ? 1.0 : value);
    endfunction

    always_comb begin
        // Fold time into one period from the turn-on crossing
        phase = time_s - first_on_s - delay_s;
        phase = phase - period_s * $floor(phase / period_s);

        // Measure from the nearer turn-on crossing
        to_on = phase > 0.5 * (1.0 + duty) * period_s ? phase - period_s : phase;
        to_off = to_on - duty * period_s;

        on_ramp = clamp(0.5 + to_on / rise_s);
        off_ramp = clamp(0.5 - to_off / fall_s);
        c = on_ramp < off_ramp ? on_ramp : off_ramp;
    end
endmodule

// Second-order section
// H(s) = (1 + zero1 s/w + zero2 (s/w)^2) w^2 / (s^2 + s w/Q + w^2), w = 2 pi f, by the
// bilinear transform prewarped at f.
module biquad (
    input  logic clk,
    input  real  step_s,
    input  real  frequency_hz,
    input  real  quality,
    input  real  zero1,
    input  real  zero2,
    input  real  in,
    output real  out
);
    real w, k, a0, b0, b1, b2, a1, a2;
    real state1 = 0.0, state2 = 0.0;

    always_comb begin
        w = 2.0 * 3.14159265358979323846 * frequency_hz;
        k = w / $tan(w * step_s / 2.0);
        a0 = k * k + w * k / quality + w * w;
        a1 = (2.0 * w * w - 2.0 * k * k) / a0;
        a2 = (k * k - w * k / quality + w * w) / a0;
        b0 = (w * w + zero1 * w * k + zero2 * k * k) / a0;
        b1 = (2.0 * w * w - 2.0 * zero2 * k * k) / a0;
        b2 = (w * w - zero1 * w * k + zero2 * k * k) / a0;
        out = b0 * in + state1;
    end

    // Transposed direct form II
    always_ff @(posedge clk) begin
        state1 <= b1 * in - a1 * out + state2;
        state2 <= b2 * in - a2 * out;
    end
endmodule

// First-order lowpass
module real_pole (
    input  logic clk,
    input  real  step_s,
    input  real  frequency_hz,
    input  real  in,
    output real  out
);
    real w, k, b0, a1;
    real state = 0.0;

    always_comb begin
        w = 2.0 * 3.14159265358979323846 * frequency_hz;
        k = w / $tan(w * step_s / 2.0);
        b0 = w / (k + w);
        a1 = (w - k) / (k + w);
        out = b0 * in + state;
    end

    always_ff @(posedge clk) state <= b0 * in - a1 * out;
endmodule

// One channel
// out = offset + F(gain (c + leak (1 - c)) (x + cubic x^3)), where F is the two fitted
// sections and the buffer pole. held is -1 while the channel chops, else the level that
// the held divider gives it (1 in its own through mode, 0 in the other channel's).
module channel_model (
    input  logic clk,
    input  int   held,
    input  real  step_s,
    input  real  time_s,
    input  real  x,
    input  real  first_on_s,
    input  real  period_s,
    input  real  duty,
    input  real  rise_s,
    input  real  fall_s,
    input  real  delay_s,
    input  real  gain,
    input  real  cubic,
    input  real  leak,
    input  real  offset_v,
    input  real  section1_hz,
    input  real  section1_q,
    input  real  section1_zero1,
    input  real  section1_zero2,
    input  real  section2_hz,
    input  real  section2_q,
    input  real  section2_zero1,
    input  real  section2_zero2,
    input  real  pole_hz,
    output real  c,
    output real  out
);
    real chopped, mixed, section1_out, section2_out, pole_out;

    chop_wave chop (.time_s, .first_on_s, .period_s, .duty, .rise_s, .fall_s, .delay_s, .c(chopped));

    always_comb begin
        c = held < 0 ? chopped : real'(held);
        mixed = gain * (c + leak * (1.0 - c)) * (x + cubic * x * x * x);
    end

    biquad section1 (.clk, .step_s, .frequency_hz(section1_hz), .quality(section1_q),
                     .zero1(section1_zero1), .zero2(section1_zero2), .in(mixed), .out(section1_out));
    biquad section2 (.clk, .step_s, .frequency_hz(section2_hz), .quality(section2_q),
                     .zero1(section2_zero1), .zero2(section2_zero2), .in(section1_out), .out(section2_out));
    real_pole buffer (.clk, .step_s, .frequency_hz(pole_hz), .in(section2_out), .out(pole_out));

    always_comb out = pole_out + offset_v;
endmodule
