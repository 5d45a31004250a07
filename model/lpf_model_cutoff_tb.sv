// Cutoff of the filter model

`timescale 1ns/1fs

`include "lpf_model_parameters.svh"

module lpf_model_cutoff_tb #(
    parameter int  code      = 8,
    parameter real amplitude = 1.0e-3,
    `LPF_MODEL_PARAMETERS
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

    lpf_model #(`LPF_MODEL_OVERRIDES) model (.trim(trim), .vin(vin), .n1(n1), .vout(vout));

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
