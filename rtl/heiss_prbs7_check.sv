// PRBS7 checker
`timescale 1ns/1ps

module heiss_prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        valid,
    input  logic [15:0] data,
    output logic [15:0] errors
);

    logic [6:0]  history;
    logic [2:0]  filled;
    logic [2:0]  filled_now;
    logic [22:0] stream;
    logic [15:0] bit_errors;
    logic [4:0]  word_errors;
    logic [16:0] errors_sum;

    // received bits, oldest lowest
    assign stream     = {data, history};
    assign filled_now = restart ? 3'd0 : filled;

    // check each bit against bits 6 and 7 before it
    for (genvar i = 0; i < 16; i++) begin : check_bit
        // Count a seventh zero in a row as an error too. A stuck-low sampler sends the
        // recursion's all-zero state, which would otherwise pass every bit.
        assign bit_errors[i] = valid && 4'(i) + {1'b0, filled_now} >= 4'd7 &&
                               ((stream[i + 7] ^ stream[i + 1] ^ stream[i]) ||
                                stream[i + 7 -: 7] == 7'd0);
    end

    always_comb begin
        word_errors = '0;
        for (int i = 0; i < 16; i++)
            word_errors = word_errors + {4'd0, bit_errors[i]};
    end

    assign errors_sum = {1'b0, restart ? 16'd0 : errors} + {12'd0, word_errors};

    // saturating error count
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            filled  <= '0;
            errors  <= '0;
        end else begin
            errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
            if (valid) begin
                history <= stream[22:16];
                filled  <= 3'd7;
            end else begin
                filled  <= filled_now;
            end
        end

endmodule
