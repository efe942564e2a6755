// Byte logic reset test
`timescale 1ns/1ps

module heiss_logic_reset_tb;

    logic         clk = 1'b0;
    logic         clk250 = 1'b0;
    logic         rst_n;
    logic [4:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;
    logic         reg_write = 1'b0;
    logic [127:0] wr_data = '0;
    logic         wr_valid = 1'b0;
    logic         zq_cmp = 1'b0;
    logic         rd_burst = 1'b0;
    logic         rclk = 1'b0;
    logic [63:0]  rq = '0;

    logic [15:0]  reg_rdata;
    logic [63:0]  ser_d;
    logic         wr_en;
    logic         odt_en;
    logic         emph;
    logic [47:0]  puc;
    logic [47:0]  pdc;
    logic [2:0]   stg;
    logic         zq_sel;
    logic         zq_swap;
    logic         zq_clk;
    logic [5:0]   vref_code;
    logic [5:0]   dly_code;
    logic [2:0]   wp;
    logic         deser_rst;
    logic         rd_en;
    logic         read_request;
    logic [127:0] rd_data;
    logic         rd_valid;
    logic         train_done;
    logic         train_fail;

    logic [333:0] outputs;
    int           unknown_total;

    heiss_logic dut (.*);

    // 125 MHz and 250 MHz clocks, rising edges aligned
    always #2 clk250 = ~clk250;
    always #4 clk = ~clk;

    assign outputs = {reg_rdata, ser_d, wr_en, odt_en, emph, puc, pdc, stg, zq_sel, zq_swap,
                      zq_clk, vref_code, dly_code, wp, deser_rst, rd_en, read_request, rd_data, rd_valid,
                      train_done, train_fail};

    function automatic int count_unknown();
        int count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string label);
        int count = count_unknown();
        $display("%s: %0d of %0d output bits unknown", label, count, $bits(outputs));
        unknown_total += count;
    endtask

    initial begin
        unknown_total = 0;

        // Assert reset from the unknown value, because the rclk side of the read FIFO sees only its edge.
        rst_n = 1'b0;

        // hold reset
        repeat (4) @(posedge clk);
        #1 sample("reset held");

        // release it away from a clock edge
        #2 rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1 sample("reset released");

        // read every register
        for (int address = 0; address < 32; address++) begin
            reg_addr = 5'(address);
            #0.1;
            if (count_unknown() != 0)
                $display("register %0d reads unknown", address);
            unknown_total += count_unknown();
        end

        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule
