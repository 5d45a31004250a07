// Trim register reset from power-up

`timescale 1ns/1fs

module lpf_trim_reg_reset_tb;

    // Every input starts unknown, as at power-up
    logic clk, rst_n, load;
    logic [3:0] code, trim;

    lpf_trim_reg register (.clk(clk), .rst_n(rst_n), .load(load), .code(code), .trim(trim));

    int unknown_outputs;

    task automatic count_unknown(input string when);
        int unknown;
        unknown = 0;
        foreach (trim[bit_index])
            if (trim[bit_index] === 1'bx || trim[bit_index] === 1'bz)
                unknown++;
        unknown_outputs += unknown;
        $display("lpf_trim_reg_reset_tb: %s: trim = %b, %0d unknown", when, trim, unknown);
    endtask

    initial begin
        unknown_outputs = 0;

        // Assert reset 1 ns after power-up with no clock edge. At time zero
        // the register's process may not yet wait on the falling edge.
        #1;
        rst_n = 1'b0;
        #10;
        count_unknown("reset asserted, no clock edge");

        // Clock in reset while load and code are still unknown
        clk = 1'b0;
        repeat (3) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
        count_unknown("three clocks in reset, load and code unknown");

        // Release with no strobe
        load = 1'b0;
        code = 4'd0;
        #20 rst_n = 1'b1;
        #30 clk = 1'b1;
        #50 clk = 1'b0;
        count_unknown("first clock after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
