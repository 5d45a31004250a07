// Trim register

module lpf_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] code,
    output logic [3:0] trim
);

    localparam logic [3:0] RESET_CODE = 4'd8;

    // Hold the code, reset to the middle of the range
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else if (load)
            trim <= code;
    end

endmodule
