// Tone through the filter model

`timescale 1ns/1fs

`include "lpf_model_parameters.svh"

module lpf_model_tone_tb #(
    parameter int  code         = 8,
    parameter real amplitude    = 0.1,
    parameter real frequency_hz = 200.0e3,
    parameter real settle_s     = 20.0e-6,
    parameter int  cycles       = 20,
    `LPF_MODEL_PARAMETERS
);

    localparam real PI = 3.14159265358979323846;

    logic [3:0] trim;
    real vin, n1, vout;

    lpf_model #(`LPF_MODEL_OVERRIDES) model (.trim(trim), .vin(vin), .n1(n1), .vout(vout));

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        string path;
        int file, samples, settle;
        real increment, phase, n1_peak, vout_peak;

        if (!$value$plusargs("samples=%s", path))
            $fatal(1, "lpf_model_tone_tb: no +samples=FILE given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "lpf_model_tone_tb: can't write %s", path);
        if (code < 0 || code > 15 || cycles < 1)
            $fatal(1, "lpf_model_tone_tb: code %0d or cycles %0d out of range", code, cycles);

        // Round the tone so that the window holds a whole number of steps
        samples = $rtoi($floor(cycles / (frequency_hz * model.STEP_S) + 0.5));
        settle = $rtoi($ceil(settle_s / model.STEP_S));
        increment = 2.0 * PI * cycles / samples;
        $display("tone_hz = %.9e", cycles / (samples * model.STEP_S));
        $display("samples = %0d", samples);

        trim = code[3:0];
        vin = vcm;
        phase = 0.0;
        n1_peak = 0.0;
        vout_peak = 0.0;

        // Settle, then write one sample of the output after every step
        for (int index = 0; index < settle + samples; index++) begin
            @(model.stepped);
            if (index >= settle) begin
                $fwrite(file, " %.12e %.12e\n", (index - settle) * model.STEP_S, vout);
                if (magnitude(n1 - vcm) > n1_peak)
                    n1_peak = magnitude(n1 - vcm);
                if (magnitude(vout - vcm) > vout_peak)
                    vout_peak = magnitude(vout - vcm);
            end
            phase += increment;
            if (phase > 2.0 * PI)
                phase -= 2.0 * PI;
            vin = vcm + amplitude * $sin(phase);
        end
        $fclose(file);
        $display("n1_peak_v = %.6e", n1_peak);
        $display("vout_peak_v = %.6e", vout_peak);
        $finish(0);
    end

endmodule
