// PRBS7 generator
`timescale 1ns/1ps

module heiss_prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [15:0] data
);

    logic [6:0]  state;
    logic [22:0] stream;

    // extend the last seven bits by 16, x^7 + x^6 + 1, oldest bit lowest
    assign stream[6:0] = state;

    for (genvar i = 0; i < 16; i++) begin : recursion
        assign stream[i + 7] = stream[i + 1] ^ stream[i];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= 7'h7f;
            data  <= '0;
        end else if (enable) begin
            state <= stream[22:16];
            data  <= stream[22:7];
        end

endmodule
