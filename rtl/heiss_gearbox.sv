// HEISS write gearbox
`timescale 1ns/1ps

module heiss_gearbox (
    input  logic         clk,
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [127:0] wr_data,
    input  logic         wr_valid,
    output logic [63:0]  ser_d
);

    logic [1:0]   clk_reset;
    logic [1:0]   fast_reset;
    logic         word_toggle;
    logic [127:0] word;
    logic         toggle_fall;
    logic         toggle_rise;
    logic [63:0]  second_half;
    logic         first_edge;

    // Release the word clock's side after the fast side, so the toggle starts from the value
    // that both phase flops hold and no stray first edge follows reset.
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) fast_reset <= 2'b00;
        else        fast_reset <= {fast_reset[0], 1'b1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) clk_reset <= 2'b00;
        else        clk_reset <= {clk_reset[0], fast_reset[1]};

    // word register
    always_ff @(posedge clk or negedge clk_reset[1])
        if (!clk_reset[1]) begin
            word        <= '0;
            word_toggle <= 1'b0;
        end else begin
            word        <= wr_valid ? wr_data : '0;
            word_toggle <= ~word_toggle;
        end

    // Sample the word toggle on the falling edge of clk250, where clk never has an edge.
    // The phase is then free of the aligned-edge race in simulation and has 2 ns of margin in silicon.
    always_ff @(negedge clk250 or negedge fast_reset[1])
        if (!fast_reset[1]) toggle_fall <= 1'b0;
        else                toggle_fall <= word_toggle;

    always_ff @(posedge clk250 or negedge fast_reset[1])
        if (!fast_reset[1]) toggle_rise <= 1'b0;
        else                toggle_rise <= toggle_fall;

    // rising edge of clk250 that falls mid-word
    assign first_edge = toggle_fall ^ toggle_rise;

    // send the low byte of each pin, then the high byte
    always_ff @(posedge clk250 or negedge fast_reset[1])
        if (!fast_reset[1]) begin
            ser_d       <= '0;
            second_half <= '0;
        end else if (first_edge) begin
            for (int pin = 0; pin < 8; pin++) begin
                ser_d[8*pin +: 8]       <= word[16*pin +: 8];
                second_half[8*pin +: 8] <= word[16*pin + 8 +: 8];
            end
        end else begin
            ser_d       <= second_half;
            second_half <= '0;
        end

endmodule
