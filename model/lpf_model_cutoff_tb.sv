// Cutoff of the filter model

`timescale 1ns/1fs

module lpf_model_cutoff_tb #(
    parameter int  code      = 8,
    parameter real amplitude = 1.0e-3,
    parameter int  code_ref  = 8,
    parameter real exponent  = 0.9,
    parameter real r_fixed   = 10.0,
    parameter real r_lsb     = 1.0,
    parameter real vcm       = 0.9,
    parameter real c1        = 8.0e-12,
    parameter real c2        = 4.0e-12,
    parameter real cp1       = 1.5e-13,
    parameter real cp2       = 2.5e-13,
    parameter real gm1       = 3.55e-5,
    parameter real lag1_deg  = 1.1,
    parameter real go1       = 3.0e-7,
    parameter real is1       = 8.8e-6,
    parameter real vs1       = 0.45,
    parameter real gm2       = 3.55e-5,
    parameter real lag2_deg  = 1.1,
    parameter real go2       = 3.0e-7,
    parameter real is2       = 8.8e-6,
    parameter real vs2       = 0.45
);

    localparam real PI = 3.14159265358979323846;

    // Tone timing, in periods of the estimated natural frequency
    localparam real SETTLE_PERIODS = 4.0;
    localparam real WINDOW_PERIODS = 2.0;

    // Bisection ends when the bracket is this narrow, or at the tone's resolution
    localparam real BRACKET_WIDTH = 1.0e-5;
    localparam int  BISECTIONS = 40;
    localparam int  EXPANSIONS = 6;

    logic [3:0] trim;
    real vin, n1, vout;
    real phase;

    lpf_model #(
        .code_ref(code_ref), .exponent(exponent), .r_fixed(r_fixed), .r_lsb(r_lsb), .vcm(vcm),
        .c1(c1), .c2(c2), .cp1(cp1), .cp2(cp2),
        .gm1(gm1), .lag1_deg(lag1_deg), .go1(go1), .is1(is1), .vs1(vs1),
        .gm2(gm2), .lag2_deg(lag2_deg), .go2(go2), .is2(is2), .vs2(vs2)
    ) model (.trim(trim), .vin(vin), .n1(n1), .vout(vout));

    // Run a tone at a whole number of steps per window and return its gain.
    // The input is set right after each step, so the model holds it over the
    // next one. Both single-bin sums use the same samples.
    task automatic tone(input real requested_hz, input real settle_s, input real window_s,
                        output real actual_hz, output real gain);
        int cycles, samples, settle;
        real increment, angle, in_re, in_im, out_re, out_im;

        cycles = $rtoi($ceil(window_s * requested_hz));
        if (cycles < 1)
            cycles = 1;
        samples = $rtoi($floor(cycles / (requested_hz * model.STEP_S) + 0.5));
        settle = $rtoi($ceil(settle_s / model.STEP_S));
        actual_hz = cycles / (samples * model.STEP_S);
        increment = 2.0 * PI * cycles / samples;

        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        for (int index = 0; index < settle + samples; index++) begin
            @(model.stepped);
            if (index >= settle) begin
                angle = increment * (index - settle);
                in_re += (vin - vcm) * $cos(angle);
                in_im -= (vin - vcm) * $sin(angle);
                out_re += (vout - vcm) * $cos(angle);
                out_im -= (vout - vcm) * $sin(angle);
            end
            phase += increment;
            if (phase > 2.0 * PI)
                phase -= 2.0 * PI;
            vin = vcm + amplitude * $sin(phase);
        end
        gain = $sqrt(out_re * out_re + out_im * out_im) / $sqrt(in_re * in_re + in_im * in_im);
    endtask

    initial begin
        real natural_hz, settle_s, window_s, target;
        real reference_hz[2], reference_gain[2], dc_gain;
        real low_hz, high_hz, low_gain, high_gain, middle_hz, middle_gain, cutoff_hz;
        int expansions;

        if (code < 0 || code > 15)
            $fatal(1, "lpf_model_cutoff_tb: code = %0d is outside 0 to 15", code);
        trim = code[3:0];
        vin = vcm;
        phase = 0.0;
        @(model.stepped);

        // Bracket and timing from the natural frequency of the two integrators
        natural_hz = $sqrt(model.gm1_now * model.gm2_now / (model.CN1 * model.CN2)) / (2.0 * PI);
        settle_s = SETTLE_PERIODS / natural_hz;
        window_s = WINDOW_PERIODS / natural_hz;
        $display("lpf_model_cutoff_tb: code %0d, gm1 %.5g A/V, gm2 %.5g A/V, step %.4g s",
                 code, model.gm1_now, model.gm2_now, model.STEP_S);

        // Take the DC gain from tones at a twentieth and a tenth of the
        // natural frequency. The squared gain is even in frequency, so its
        // f^2 term drops out and what is left is near 1e-5.
        tone(natural_hz / 20.0, settle_s, 20.0 / natural_hz, reference_hz[0], reference_gain[0]);
        tone(natural_hz / 10.0, settle_s, 10.0 / natural_hz, reference_hz[1], reference_gain[1]);
        dc_gain = $sqrt((reference_hz[1] ** 2 * reference_gain[0] ** 2 - reference_hz[0] ** 2 * reference_gain[1] ** 2)
                        / (reference_hz[1] ** 2 - reference_hz[0] ** 2));
        target = dc_gain / $sqrt(2.0);
        for (int index = 0; index < 2; index++)
            $display("reference_hz = %.9e gain = %.9e", reference_hz[index], reference_gain[index]);
        $display("dc_gain = %.9e", dc_gain);

        // Widen the bracket until it holds the -3 dB point
        tone(natural_hz / 2.0, settle_s, window_s, low_hz, low_gain);
        tone(natural_hz * 2.0, settle_s, window_s, high_hz, high_gain);
        expansions = 0;
        while (low_gain <= target && expansions < EXPANSIONS) begin
            tone(low_hz / 2.0, settle_s, window_s, low_hz, low_gain);
            expansions++;
        end
        while (high_gain >= target && expansions < EXPANSIONS) begin
            tone(high_hz * 2.0, settle_s, window_s, high_hz, high_gain);
            expansions++;
        end
        if (low_gain <= target || high_gain >= target)
            $fatal(1, "lpf_model_cutoff_tb: no -3 dB point between %g Hz (%g) and %g Hz (%g)",
                   low_hz, low_gain / dc_gain, high_hz, high_gain / dc_gain);

        // Bisect in log frequency
        for (int bisection = 0; bisection < BISECTIONS && high_hz / low_hz - 1.0 > BRACKET_WIDTH; bisection++) begin
            tone($sqrt(low_hz * high_hz), settle_s, window_s, middle_hz, middle_gain);
            if (middle_hz <= low_hz || middle_hz >= high_hz)
                break;
            if (middle_gain > target) begin
                low_hz = middle_hz;
                low_gain = middle_gain;
            end else begin
                high_hz = middle_hz;
                high_gain = middle_gain;
            end
        end

        // Interpolate log gain against log frequency inside the last bracket
        cutoff_hz = $exp($ln(low_hz) + ($ln(target) - $ln(low_gain))
                         * ($ln(high_hz) - $ln(low_hz)) / ($ln(high_gain) - $ln(low_gain)));
        $display("bracket_hz = %.9e %.9e", low_hz, high_hz);
        $display("cutoff_hz = %.9e", cutoff_hz);
        $finish(0);
    end

endmodule
