// Stagger table lookup
`timescale 1ns/1ps

module heiss_stagger_table (
    input  logic [5:0]   pu_code,
    input  logic [111:0] limits,
    output logic [2:0]   stagger
);

    // count the limits above the code
    always_comb begin
        stagger = '0;
        for (int i = 0; i < 7; i++)
            if ({10'd0, pu_code} < limits[16*i +: 16])
                stagger = stagger + 3'd1;
    end

endmodule
