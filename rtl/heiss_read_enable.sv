// HEISS read enable
`timescale 1ns/1ps

module heiss_read_enable (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst,
    input  logic       training,
    input  logic [3:0] latency,
    output logic       odt_en,
    output logic       rd_en,
    output logic       deser_rst
);

    // Keep the receiver open for three word clocks. A burst's last rclk edge comes at most
    // 15.8 ns after a release at the very start of the static preamble, at any word phase.
    localparam logic [1:0] OPEN_CLOCKS = 2'd3;

    logic [1:0] clk_reset;
    logic       waiting;
    logic [3:0] wait_count;
    logic [1:0] open_count;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) clk_reset <= 2'b00;
        else        clk_reset <= {clk_reset[0], 1'b1};

    always_ff @(posedge clk or negedge clk_reset[1])
        if (!clk_reset[1]) begin
            odt_en     <= 1'b0;
            rd_en      <= 1'b0;
            deser_rst  <= 1'b1;
            waiting    <= 1'b0;
            wait_count <= '0;
            open_count <= '0;
        end else if (!odt_en) begin
            // take a request
            if (burst || training) begin
                odt_en     <= 1'b1;
                open_count <= OPEN_CLOCKS - 1'b1;
                if (latency == 0) begin
                    rd_en     <= 1'b1;
                    deser_rst <= 1'b0;
                end else begin
                    waiting    <= 1'b1;
                    wait_count <= latency - 1'b1;
                end
            end
        end else if (waiting) begin
            // open in the static preamble
            if (wait_count == 0) begin
                waiting   <= 1'b0;
                rd_en     <= 1'b1;
                deser_rst <= 1'b0;
            end else begin
                wait_count <= wait_count - 1'b1;
            end
        end else if (training) begin
            open_count <= OPEN_CLOCKS - 1'b1;
        end else if (open_count == 0) begin
            // close after the postamble
            odt_en    <= 1'b0;
            rd_en     <= 1'b0;
            deser_rst <= 1'b1;
        end else begin
            open_count <= open_count - 1'b1;
        end

endmodule
