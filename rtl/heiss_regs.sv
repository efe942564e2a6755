// Byte logic registers
`timescale 1ns/1ps

module heiss_regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [4:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_write,
    output logic [15:0]  reg_rdata,
    input  logic         training,
    input  logic [5:0]   status,
    input  logic [15:0]  clocks,
    input  logic         zq_load,
    input  logic [5:0]   pu_load,
    input  logic [5:0]   pd_load,
    input  logic         stagger_load,
    input  logic [2:0]   stagger_value,
    input  logic         centring_load,
    input  logic [5:0]   vref_load,
    input  logic [5:0]   delay_load,
    input  logic [2:0]   word_phase_load,
    output logic         start,
    output logic         emph,
    output logic         skip_zq,
    output logic         skip_centring,
    output logic         pattern,
    output logic [5:0]   pu_code,
    output logic [5:0]   pd_code,
    output logic [2:0]   stagger,
    output logic [5:0]   vref,
    output logic [5:0]   delay,
    output logic [2:0]   word_phase,
    output logic [111:0] stagger_limits,
    output logic [5:0]   vref_start,
    output logic [15:0]  zq_timeout,
    output logic [15:0]  seq_timeout,
    output logic [3:0]   read_latency
);

    localparam logic [4:0] CONTROL      = 5'd0;
    localparam logic [4:0] STATUS       = 5'd1;
    localparam logic [4:0] PU_CODE      = 5'd2;
    localparam logic [4:0] PD_CODE      = 5'd3;
    localparam logic [4:0] STAGGER      = 5'd4;
    localparam logic [4:0] VREF         = 5'd5;
    localparam logic [4:0] DELAY        = 5'd6;
    localparam logic [4:0] WORD_PHASE   = 5'd7;
    localparam logic [4:0] CLOCKS       = 5'd10;
    localparam logic [4:0] LIMIT_FIRST  = 5'd11;
    localparam logic [4:0] LIMIT_LAST   = 5'd17;
    localparam logic [4:0] VREF_START   = 5'd18;
    localparam logic [4:0] ZQ_TIMEOUT   = 5'd19;
    localparam logic [4:0] SEQ_TIMEOUT  = 5'd20;
    localparam logic [4:0] READ_LATENCY = 5'd21;

    // Reset limits put the lane's trained codes 41, 22 and 6 (slow, typical, fast) on
    // stagger codes 0, 4 and 7. The training bench writes the model's own table.
    localparam logic [111:0] LIMITS_RESET = {16'd41, 16'd36, 16'd31, 16'd26, 16'd21, 16'd16, 16'd11};

    logic        write;
    logic [15:0] limit_read;

    function automatic logic [5:0] trim_code(input logic [15:0] value);
        return value > 16'd48 ? 6'd48 : value[5:0];
    endfunction

    // Take host writes only while training is not running.
    assign write = reg_write && !training;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start          <= 1'b0;
            emph           <= 1'b0;
            skip_zq        <= 1'b0;
            skip_centring  <= 1'b0;
            pattern        <= 1'b0;
            pu_code        <= 6'd24;
            pd_code        <= 6'd24;
            stagger        <= 3'd3;
            vref           <= 6'd31;
            delay          <= 6'd0;
            word_phase     <= 3'd0;
            stagger_limits <= LIMITS_RESET;
            vref_start     <= 6'd16;
            zq_timeout     <= 16'd1024;
            seq_timeout    <= 16'd3500;
            read_latency   <= 4'd2;
        end else begin
            // Start one clock after the write, so that the flags written with start apply.
            start <= write && reg_addr == CONTROL && reg_wdata[0];

            // training results
            if (zq_load) begin
                pu_code <= pu_load;
                pd_code <= pd_load;
            end
            if (stagger_load)
                stagger <= stagger_value;
            if (centring_load) begin
                vref       <= vref_load;
                delay      <= delay_load;
                word_phase <= word_phase_load;
            end

            // host writes
            if (write)
                case (reg_addr)
                    CONTROL: begin
                        emph          <= reg_wdata[1];
                        skip_zq       <= reg_wdata[2];
                        skip_centring <= reg_wdata[3];
                        pattern       <= reg_wdata[4];
                    end
                    PU_CODE:      pu_code      <= trim_code(reg_wdata);
                    PD_CODE:      pd_code      <= trim_code(reg_wdata);
                    STAGGER:      stagger      <= reg_wdata[2:0];
                    VREF:         vref         <= reg_wdata[5:0];
                    DELAY:        delay        <= reg_wdata[5:0];
                    WORD_PHASE:   word_phase   <= reg_wdata[2:0] > 3'd4 ? 3'd4 : reg_wdata[2:0];
                    VREF_START:   vref_start   <= reg_wdata[5:0];
                    ZQ_TIMEOUT:   zq_timeout   <= reg_wdata;
                    SEQ_TIMEOUT:  seq_timeout  <= reg_wdata;
                    READ_LATENCY: read_latency <= reg_wdata[3:0];
                    default:
                        if (reg_addr >= LIMIT_FIRST && reg_addr <= LIMIT_LAST)
                            stagger_limits[16*(reg_addr - LIMIT_FIRST) +: 16] <= reg_wdata;
                endcase
        end

    // read back
    always_comb begin
        limit_read = '0;
        for (int i = 0; i < 7; i++)
            if (reg_addr == LIMIT_FIRST + 5'(i))
                limit_read = stagger_limits[16*i +: 16];

        case (reg_addr)
            CONTROL:      reg_rdata = {11'd0, pattern, skip_centring, skip_zq, emph, 1'b0};
            STATUS:       reg_rdata = {10'd0, status};
            PU_CODE:      reg_rdata = {10'd0, pu_code};
            PD_CODE:      reg_rdata = {10'd0, pd_code};
            STAGGER:      reg_rdata = {13'd0, stagger};
            VREF:         reg_rdata = {10'd0, vref};
            DELAY:        reg_rdata = {10'd0, delay};
            WORD_PHASE:   reg_rdata = {13'd0, word_phase};
            CLOCKS:       reg_rdata = clocks;
            VREF_START:   reg_rdata = {10'd0, vref_start};
            ZQ_TIMEOUT:   reg_rdata = zq_timeout;
            SEQ_TIMEOUT:  reg_rdata = seq_timeout;
            READ_LATENCY: reg_rdata = {12'd0, read_latency};
            default:      reg_rdata = limit_read;
        endcase
    end

endmodule
