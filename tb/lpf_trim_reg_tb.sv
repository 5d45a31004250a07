// Trim register around the filter model

`timescale 1ns/1fs

module lpf_trim_reg_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real CLOCK_NS = 100.0;

    // Tone near the cutoff, small enough that the OTAs stay linear
    localparam real TONE_HZ = 1.0e6;
    localparam int  TONE_CYCLES = 4;
    localparam real AMPLITUDE = 2.0e-3;

    // Settling after a code change: code 0 is the slowest, with its poles
    // near 0.7 MHz, and 8 us leaves under 1e-10 of the step
    localparam real SETTLE_NS = 8000.0;

    // Gain must match the ladder law within 0.5%. The model's own error at
    // 1 MHz and the tanh's compression at 2 mV are each under 1e-4, while one
    // code moves the gain at 1 MHz by 2.7% (14 to 15) to 6.5%, so a wrong
    // code can't pass.
    localparam real GAIN_TOLERANCE = 5.0e-3;

    logic clk, rst_n, load;
    logic [3:0] code, trim;
    real vin, n1, vout;

    lpf_trim_reg register (.clk(clk), .rst_n(rst_n), .load(load), .code(code), .trim(trim));
    lpf_model model (.trim(trim), .vin(vin), .n1(n1), .vout(vout));

    int checks, failures;

    // Tone and single-bin sums, one sample after every model step
    int samples, window_left;
    real increment, phase, in_re, in_im, out_re, out_im;

    initial begin
        clk = 1'b0;
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    always @(model.stepped) begin
        real angle;
        if (window_left > 0) begin
            angle = increment * (samples - window_left);
            in_re += (vin - model.vcm) * $cos(angle);
            in_im -= (vin - model.vcm) * $sin(angle);
            out_re += (vout - model.vcm) * $cos(angle);
            out_im -= (vout - model.vcm) * $sin(angle);
            window_left--;
        end
        phase += increment;
        if (phase > 2.0 * PI)
            phase -= 2.0 * PI;
        vin = model.vcm + AMPLITUDE * $sin(phase);
    end

    function automatic real ladder(input int value);
        return model.r_fixed + model.r_lsb * (15 - value);
    endfunction

    // Gain of the small-signal equations at one frequency, with both Gm
    // scaled by the ladder law from code_ref to the given code
    function automatic real expected_gain(input int value, input real frequency);
        real scale, omega, a1, b1, a2, b2, n1_re, n1_im, n2_re, n2_im, p_re, p_im, d_re, d_im;
        scale = (ladder(model.code_ref) / ladder(value)) ** model.exponent;
        omega = 2.0 * PI * frequency;
        a1 = model.gm1 * scale / (1.0 + (omega * model.TAU1) ** 2);
        b1 = -a1 * omega * model.TAU1;
        a2 = model.gm2 * scale / (1.0 + (omega * model.TAU2) ** 2);
        b2 = -a2 * omega * model.TAU2;
        n1_re = model.go1;
        n1_im = omega * model.CN1;
        n2_re = model.go2 + a2;
        n2_im = omega * model.CN2 + b2;
        p_re = a1 * a2 - b1 * b2;
        p_im = a1 * b2 + b1 * a2;
        d_re = n1_re * n2_re - n1_im * n2_im + p_re;
        d_im = n1_re * n2_im + n1_im * n2_re + p_im;
        return $sqrt((p_re * p_re + p_im * p_im) / (d_re * d_re + d_im * d_im));
    endfunction

    task automatic check_code(input string step, input logic [3:0] expected);
        checks++;
        if (trim !== expected || model.trim !== expected) begin
            failures++;
            $display("FAIL %s: register holds %b, model reads %b, expected %b", step, trim, model.trim, expected);
        end
    endtask

    // Measure the gain at the tone and check it against the ladder law and
    // against the previous code's gain
    int last_code;
    real last_gain;

    task automatic check_response(input string step, input int value);
        real gain, expected;

        #(SETTLE_NS);
        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        window_left = samples;
        wait (window_left == 0);
        gain = $sqrt(out_re * out_re + out_im * out_im) / $sqrt(in_re * in_re + in_im * in_im);
        expected = expected_gain(value, TONE_CYCLES / (samples * model.STEP_S));
        $display("lpf_trim_reg_tb: %s: gain %.5f at 1 MHz, ladder law %.5f at code %0d", step, gain, expected, value);

        checks++;
        if (gain < expected * (1.0 - GAIN_TOLERANCE) || gain > expected * (1.0 + GAIN_TOLERANCE)) begin
            failures++;
            $display("FAIL %s: gain %.5f, ladder law gives %.5f at code %0d", step, gain, expected, value);
        end

        if (last_code >= 0 && value != last_code) begin
            checks++;
            if ((value > last_code) != (gain > last_gain)) begin
                failures++;
                $display("FAIL %s: gain went from %.5f at code %0d to %.5f at code %0d",
                         step, last_gain, last_code, gain, value);
            end
        end
        last_code = value;
        last_gain = gain;
    endtask

    // Drive the register's inputs away from the rising edge
    task automatic drive(input logic reset_n, input logic strobe, input logic [3:0] value);
        @(negedge clk);
        rst_n = reset_n;
        load = strobe;
        code = value;
    endtask

    initial begin
        logic [3:0] sequence_codes[3];

        checks = 0;
        failures = 0;
        last_code = -1;
        last_gain = 0.0;
        window_left = 0;
        phase = 0.0;
        vin = model.vcm;
        samples = $rtoi($floor(TONE_CYCLES / (TONE_HZ * model.STEP_S) + 0.5));
        increment = 2.0 * PI * TONE_CYCLES / samples;

        // Power-up in reset
        rst_n = 1'b0;
        load = 1'b0;
        code = 4'd0;
        repeat (2) @(posedge clk);
        #1;
        $display("lpf_trim_reg_tb: power-up in reset");
        check_code("power-up in reset", 4'd8);

        // Release with no strobe
        drive(1'b1, 1'b0, 4'd3);
        repeat (2) @(posedge clk);
        #1;
        $display("lpf_trim_reg_tb: release from reset");
        check_code("release from reset", 4'd8);
        check_response("reset code", 8);

        // One load, which waits for the clock
        drive(1'b1, 1'b1, 4'd3);
        #1;
        check_code("load before its clock edge", 4'd8);
        @(posedge clk);
        #1;
        $display("lpf_trim_reg_tb: single load");
        check_code("single load", 4'd3);
        drive(1'b1, 1'b0, 4'd9);
        repeat (3) @(posedge clk);
        #1;
        check_code("code change without strobe", 4'd3);
        check_response("single load", 3);

        // Loads on consecutive clocks
        $display("lpf_trim_reg_tb: back-to-back loads");
        sequence_codes = '{4'd12, 4'd5, 4'd15};
        foreach (sequence_codes[index]) begin
            drive(1'b1, 1'b1, sequence_codes[index]);
            @(posedge clk);
            #1;
            check_code($sformatf("back-to-back load %0d", index + 1), sequence_codes[index]);
        end
        drive(1'b1, 1'b0, 4'd1);
        repeat (2) @(posedge clk);
        #1;
        check_code("hold after back-to-back loads", 4'd15);
        check_response("back-to-back loads", 15);

        // Reset between clock edges, then a strobe held through it
        $display("lpf_trim_reg_tb: strobe during reset");
        @(posedge clk);
        #(CLOCK_NS / 4.0);
        rst_n = 1'b0;
        #1;
        check_code("reset between clock edges", 4'd8);
        load = 1'b1;
        code = 4'd2;
        repeat (3) begin
            @(posedge clk);
            #1;
            check_code("strobe during reset", 4'd8);
        end
        drive(1'b1, 1'b0, 4'd2);
        repeat (2) @(posedge clk);
        #1;
        check_code("release after strobe during reset", 4'd8);
        check_response("strobe during reset", 8);

        // Both ends of the range
        $display("lpf_trim_reg_tb: lowest code");
        drive(1'b1, 1'b1, 4'd0);
        @(posedge clk);
        #1;
        check_code("load of code 0", 4'd0);
        drive(1'b1, 1'b0, 4'd0);
        check_response("lowest code", 0);
        drive(1'b1, 1'b1, 4'd15);
        @(posedge clk);
        #1;
        check_code("load of code 15", 4'd15);
        drive(1'b1, 1'b0, 4'd15);
        check_response("highest code", 15);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
