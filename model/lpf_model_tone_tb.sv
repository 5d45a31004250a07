// Tone through the filter model

`timescale 1ns/1fs

module lpf_model_tone_tb #(
    parameter int  code         = 8,
    parameter real amplitude    = 0.1,
    parameter real frequency_hz = 200.0e3,
    parameter real settle_s     = 20.0e-6,
    parameter int  cycles       = 20,
    parameter int  code_ref     = 8,
    parameter real exponent     = 0.9,
    parameter real r_fixed      = 10.0,
    parameter real r_lsb        = 1.0,
    parameter real vcm          = 0.9,
    parameter real c1           = 8.0e-12,
    parameter real c2           = 4.0e-12,
    parameter real cp1          = 1.5e-13,
    parameter real cp2          = 2.5e-13,
    parameter real gm1          = 3.55e-5,
    parameter real lag1_deg     = 1.1,
    parameter real go1          = 3.0e-7,
    parameter real is1          = 8.8e-6,
    parameter real vs1          = 0.45,
    parameter real gm2          = 3.55e-5,
    parameter real lag2_deg     = 1.1,
    parameter real go2          = 3.0e-7,
    parameter real is2          = 8.8e-6,
    parameter real vs2          = 0.45
);

    localparam real PI = 3.14159265358979323846;

    logic [3:0] trim;
    real vin, n1, vout;

    lpf_model #(
        .code_ref(code_ref), .exponent(exponent), .r_fixed(r_fixed), .r_lsb(r_lsb), .vcm(vcm),
        .c1(c1), .c2(c2), .cp1(cp1), .cp2(cp2),
        .gm1(gm1), .lag1_deg(lag1_deg), .go1(go1), .is1(is1), .vs1(vs1),
        .gm2(gm2), .lag2_deg(lag2_deg), .go2(go2), .is2(is2), .vs2(vs2)
    ) model (.trim(trim), .vin(vin), .n1(n1), .vout(vout));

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
