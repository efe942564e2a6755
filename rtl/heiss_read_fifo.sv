// HEISS read 8:16 stage and FIFO
`timescale 1ns/1ps

module heiss_read_fifo (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         rclk,
    input  logic         deser_rst,
    input  logic [63:0]  rq,
    output logic [127:0] rd_data,
    output logic         rd_valid
);

    localparam int ADDR_BITS = 3;
    localparam int DEPTH = 1 << ADDR_BITS;

    logic [1:0]           clk_reset;
    logic                 frame_reset;
    logic                 preamble;
    logic                 second;
    logic [63:0]          first_word;
    logic                 write;
    logic                 full;
    logic                 empty;
    logic [127:0]         memory [DEPTH];
    logic [ADDR_BITS:0]   write_binary;
    logic [ADDR_BITS:0]   write_gray;
    logic [ADDR_BITS:0]   write_binary_next;
    logic [ADDR_BITS:0]   read_binary;
    logic [ADDR_BITS:0]   read_gray;
    logic [ADDR_BITS:0]   read_binary_next;
    logic [ADDR_BITS:0]   write_gray_meta;
    logic [ADDR_BITS:0]   write_gray_sync;
    logic [ADDR_BITS:0]   read_gray_meta;
    logic [ADDR_BITS:0]   read_gray_sync;
    logic [127:0]         pair;

    // reset release in the word clock domain
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) clk_reset <= 2'b00;
        else        clk_reset <= {clk_reset[0], 1'b1};

    // The rclk side is reset asynchronously and released while rclk is still. The deserialiser's
    // dividers stop rclk for as long as deser_rst is high, and its first rising edge follows the
    // release by the rest of the static preamble, so no flop here sees a clock edge near the release.
    assign frame_reset = deser_rst | ~rst_n;

    // drop the preamble word, then pair words
    always_ff @(posedge rclk or posedge frame_reset)
        if (frame_reset) begin
            preamble   <= 1'b1;
            second     <= 1'b0;
            first_word <= '0;
        end else if (preamble) begin
            preamble <= 1'b0;
        end else if (!second) begin
            first_word <= rq;
            second     <= 1'b1;
        end else begin
            second <= 1'b0;
        end

    // interleave each pin's two bytes, the earlier byte low
    always_comb
        for (int pin = 0; pin < 8; pin++) begin
            pair[16*pin +: 8]     = first_word[8*pin +: 8];
            pair[16*pin + 8 +: 8] = rq[8*pin +: 8];
        end

    // Write the pair on the edge that brings its second half, because a burst's last word
    // is followed by no further rclk edge.
    assign write = !preamble && second && !full;
    assign write_binary_next = write_binary + 1'b1;

    always_ff @(posedge rclk)
        if (write) memory[write_binary[ADDR_BITS-1:0]] <= pair;

    always_ff @(posedge rclk or negedge rst_n)
        if (!rst_n) begin
            write_binary <= '0;
            write_gray   <= '0;
        end else if (write) begin
            write_binary <= write_binary_next;
            write_gray   <= write_binary_next ^ (write_binary_next >> 1);
        end

    // read pointer into the rclk domain
    always_ff @(posedge rclk or negedge rst_n)
        if (!rst_n) begin
            read_gray_meta <= '0;
            read_gray_sync <= '0;
        end else begin
            read_gray_meta <= read_gray;
            read_gray_sync <= read_gray_meta;
        end

    assign full = write_gray == {~read_gray_sync[ADDR_BITS:ADDR_BITS-1], read_gray_sync[ADDR_BITS-2:0]};

    // write pointer into the word clock domain
    always_ff @(posedge clk or negedge clk_reset[1])
        if (!clk_reset[1]) begin
            write_gray_meta <= '0;
            write_gray_sync <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
        end

    assign empty = read_gray == write_gray_sync;
    assign read_binary_next = read_binary + 1'b1;

    // deliver one word a clock
    always_ff @(posedge clk or negedge clk_reset[1])
        if (!clk_reset[1]) begin
            read_binary <= '0;
            read_gray   <= '0;
            rd_data     <= '0;
            rd_valid    <= 1'b0;
        end else if (!empty) begin
            rd_data     <= memory[read_binary[ADDR_BITS-1:0]];
            rd_valid    <= 1'b1;
            read_binary <= read_binary_next;
            read_gray   <= read_binary_next ^ (read_binary_next >> 1);
        end else begin
            rd_valid <= 1'b0;
        end

endmodule
