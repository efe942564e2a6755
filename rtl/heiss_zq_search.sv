// ZQ impedance search
`timescale 1ns/1ps

module heiss_zq_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] limit,
    input  logic [5:0]  pu_idle_code,
    input  logic [5:0]  pd_idle_code,
    input  logic        zq_cmp,
    output logic [47:0] puc,
    output logic [47:0] pdc,
    output logic        zq_sel,
    output logic        zq_swap,
    output logic        zq_clk,
    output logic        busy,
    output logic        done,
    output logic        range_fail,
    output logic        timed_out,
    output logic [5:0]  pu_result,
    output logic [5:0]  pd_result
);

    localparam logic [5:0] RESET_CODE = 6'd24;
    localparam logic [5:0] TOP_CODE   = 6'd48;

    logic [1:0]  cmp_sync;
    logic [1:0]  phase;
    logic [5:0]  code;
    logic [5:0]  straight_code;
    logic [15:0] clocks;
    logic        above;
    logic        stronger;
    logic [6:0]  code_sum;
    logic [5:0]  mean_code;

    function automatic logic [47:0] thermometer(input logic [5:0] value);
        for (int i = 0; i < 48; i++)
            thermometer[i] = i < value;
    endfunction

    // synchronise the sampler decision
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cmp_sync <= '0;
        else        cmp_sync <= {cmp_sync[0], zq_cmp};

    // decide the next step
    assign above     = cmp_sync[1] ^ zq_swap;
    assign stronger  = zq_sel ? above : !above;
    assign code_sum  = {1'b0, straight_code} + {1'b0, code} + 7'd1;
    assign mean_code = code_sum[6:1];

    // Searches run in the order pull-up straight, pull-up swapped, pull-down straight,
    // pull-down swapped, given by {zq_sel, zq_swap}. Each starts from code 0, the weak end.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            puc           <= thermometer(RESET_CODE);
            pdc           <= thermometer(RESET_CODE);
            zq_sel        <= 1'b0;
            zq_swap       <= 1'b0;
            zq_clk        <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
            range_fail    <= 1'b0;
            timed_out     <= 1'b0;
            pu_result     <= RESET_CODE;
            pd_result     <= RESET_CODE;
            phase         <= '0;
            code          <= '0;
            straight_code <= '0;
            clocks        <= '0;
        end else begin
            done       <= 1'b0;
            range_fail <= 1'b0;
            timed_out  <= 1'b0;
            zq_clk     <= 1'b0;

            if (!busy) begin
                // follow the register codes while idle
                puc     <= thermometer(pu_idle_code);
                pdc     <= thermometer(pd_idle_code);
                zq_sel  <= 1'b0;
                zq_swap <= 1'b0;
                if (start) begin
                    busy   <= 1'b1;
                    puc    <= '0;
                    phase  <= '0;
                    code   <= '0;
                    clocks <= '0;
                end
            end else if (abort) begin
                busy    <= 1'b0;
                zq_sel  <= 1'b0;
                zq_swap <= 1'b0;
            end else if (clocks >= limit) begin
                // give up on the counter and restore the reset codes
                busy      <= 1'b0;
                done      <= 1'b1;
                timed_out <= 1'b1;
                pu_result <= RESET_CODE;
                pd_result <= RESET_CODE;
                puc       <= thermometer(RESET_CODE);
                pdc       <= thermometer(RESET_CODE);
                zq_sel    <= 1'b0;
                zq_swap   <= 1'b0;
            end else begin
                clocks <= clocks + 16'd1;
                phase  <= phase + 2'd1;

                // one sampler clock a compare, in its second word clock
                zq_clk <= phase == 2'd0;

                if (phase == 2'd3) begin
                    if (stronger ? code == TOP_CODE : code == '0) begin
                        // ran off the end of the range
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        range_fail <= 1'b1;
                        pu_result  <= RESET_CODE;
                        pd_result  <= RESET_CODE;
                        puc        <= thermometer(RESET_CODE);
                        pdc        <= thermometer(RESET_CODE);
                        zq_sel     <= 1'b0;
                        zq_swap    <= 1'b0;
                    end else if (stronger) begin
                        // shift a one in
                        code <= code + 6'd1;
                        if (zq_sel) pdc <= {pdc[46:0], 1'b1};
                        else        puc <= {puc[46:0], 1'b1};
                    end else if (!zq_swap) begin
                        // keep the straight code, search again swapped
                        straight_code <= code;
                        code          <= '0;
                        zq_swap       <= 1'b1;
                        if (zq_sel) pdc <= '0;
                        else        puc <= '0;
                    end else if (!zq_sel) begin
                        // keep the mean pull-up, search the pull-down against it
                        pu_result <= mean_code;
                        puc       <= thermometer(mean_code);
                        pdc       <= '0;
                        code      <= '0;
                        zq_sel    <= 1'b1;
                        zq_swap   <= 1'b0;
                    end else begin
                        // keep the mean pull-down
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        pd_result <= mean_code;
                        pdc       <= thermometer(mean_code);
                        zq_sel    <= 1'b0;
                        zq_swap   <= 1'b0;
                    end
                end
            end
        end

endmodule
