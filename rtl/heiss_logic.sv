// HEISS byte logic
`timescale 1ns/1ps

module heiss_logic (
    input  logic         clk,
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [4:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_write,
    output logic [15:0]  reg_rdata,
    input  logic [127:0] wr_data,
    input  logic         wr_valid,
    output logic [63:0]  ser_d,
    output logic         wr_en,
    output logic         odt_en,
    output logic         emph,
    output logic [47:0]  puc,
    output logic [47:0]  pdc,
    output logic [2:0]   stg,
    output logic         zq_sel,
    output logic         zq_swap,
    output logic         zq_clk,
    input  logic         zq_cmp,
    output logic [5:0]   vref_code,
    output logic [5:0]   dly_code,
    output logic [2:0]   wp,
    output logic         deser_rst,
    output logic         rd_en,
    output logic         read_request,
    input  logic         rd_burst,
    input  logic         rclk,
    input  logic [63:0]  rq,
    output logic [127:0] rd_data,
    output logic         rd_valid,
    output logic         train_done,
    output logic         train_fail
);

    logic [1:0]   reset_sync;
    logic         reset_n;

    logic         start;
    logic         skip_zq;
    logic         skip_centring;
    logic         pattern;
    logic [5:0]   pu_code;
    logic [5:0]   pd_code;
    logic [5:0]   vref;
    logic [5:0]   delay;
    logic [111:0] stagger_limits;
    logic [5:0]   vref_start;
    logic [15:0]  zq_timeout;
    logic [15:0]  seq_timeout;
    logic [3:0]   read_latency;
    logic [5:0]   status;
    logic [15:0]  clocks;
    logic [2:0]   stagger_value;

    logic         training;
    logic         abort;
    logic         zq_start;
    logic         zq_busy;
    logic         zq_done;
    logic         zq_range_fail;
    logic         zq_timed_out;
    logic [5:0]   pu_result;
    logic [5:0]   pd_result;
    logic         stagger_load;
    logic         centring_start;
    logic         centring_busy;
    logic         centring_done;
    logic         centring_fail;
    logic [5:0]   vref_result;
    logic [5:0]   delay_result;
    logic [2:0]   phase_result;
    logic [2:0]   word_phase;
    logic         centring_streaming;
    logic         centring_framing;
    logic [2:0]   trial_phase;

    logic [15:0]  pattern_word;
    logic [15:0]  pattern_delay [8];
    logic [127:0] send_data;
    logic         send_valid;
    logic         send_valid_last;

    // release reset with the word clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // registers
    heiss_regs regs (
        .clk             (clk),
        .rst_n           (reset_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .training        (training),
        .status          (status),
        .clocks          (clocks),
        .zq_load         (zq_done),
        .pu_load         (pu_result),
        .pd_load         (pd_result),
        .stagger_load    (stagger_load),
        .stagger_value   (stagger_value),
        .centring_load   (centring_done && !centring_fail),
        .vref_load       (vref_result),
        .delay_load      (delay_result),
        .word_phase_load (phase_result),
        .start           (start),
        .emph            (emph),
        .skip_zq         (skip_zq),
        .skip_centring   (skip_centring),
        .pattern         (pattern),
        .pu_code         (pu_code),
        .pd_code         (pd_code),
        .stagger         (stg),
        .vref            (vref),
        .delay           (delay),
        .word_phase      (word_phase),
        .stagger_limits  (stagger_limits),
        .vref_start      (vref_start),
        .zq_timeout      (zq_timeout),
        .seq_timeout     (seq_timeout),
        .read_latency    (read_latency)
    );

    // training
    heiss_sequencer sequencer (
        .clk            (clk),
        .rst_n          (reset_n),
        .start          (start),
        .skip_zq        (skip_zq),
        .skip_centring  (skip_centring),
        .limit          (seq_timeout),
        .zq_done        (zq_done),
        .zq_range_fail  (zq_range_fail),
        .zq_timed_out   (zq_timed_out),
        .centring_done  (centring_done),
        .centring_fail  (centring_fail),
        .zq_start       (zq_start),
        .centring_start (centring_start),
        .stagger_load   (stagger_load),
        .abort          (abort),
        .training       (training),
        .train_done     (train_done),
        .train_fail     (train_fail),
        .status         (status),
        .clocks         (clocks)
    );

    heiss_zq_search zq_search (
        .clk          (clk),
        .rst_n        (reset_n),
        .start        (zq_start),
        .abort        (abort),
        .limit        (zq_timeout),
        .pu_idle_code (pu_code),
        .pd_idle_code (pd_code),
        .zq_cmp       (zq_cmp),
        .puc          (puc),
        .pdc          (pdc),
        .zq_sel       (zq_sel),
        .zq_swap      (zq_swap),
        .zq_clk       (zq_clk),
        .busy         (zq_busy),
        .done         (zq_done),
        .range_fail   (zq_range_fail),
        .timed_out    (zq_timed_out),
        .pu_result    (pu_result),
        .pd_result    (pd_result)
    );

    heiss_stagger_table stagger_table (
        .pu_code (pu_code),
        .limits  (stagger_limits),
        .stagger (stagger_value)
    );

    heiss_read_centring read_centring (
        .clk             (clk),
        .rst_n           (reset_n),
        .start           (centring_start),
        .abort           (abort),
        .vref_start      (vref_start),
        .vref_idle_code  (vref),
        .delay_idle_code (delay),
        .rd_data         (rd_data),
        .rd_valid        (rd_valid),
        .vref_code       (vref_code),
        .dly_code        (dly_code),
        .streaming       (centring_streaming),
        .framing         (centring_framing),
        .read_request    (read_request),
        .trial_phase     (trial_phase),
        .busy            (centring_busy),
        .done            (centring_done),
        .fail            (centring_fail),
        .vref_result     (vref_result),
        .delay_result    (delay_result),
        .phase_result    (phase_result)
    );

    // write pattern, pin p running 16 p bits ahead of pin 0
    heiss_prbs7_gen prbs7_gen (
        .clk    (clk),
        .rst_n  (reset_n),
        .enable (pattern),
        .data   (pattern_word)
    );

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int age = 0; age < 8; age++)
                pattern_delay[age] <= '0;
        end else if (pattern) begin
            pattern_delay[0] <= pattern_word;
            for (int age = 1; age < 8; age++)
                pattern_delay[age] <= pattern_delay[age - 1];
        end

    // Send nothing while training runs, because the receiver is open and terminated then.
    always_comb begin
        for (int pin = 0; pin < 8; pin++)
            send_data[16*pin +: 16] = pattern ? pattern_delay[7 - pin] : wr_data[16*pin +: 16];
        send_valid = (pattern || wr_valid) && !training;
    end

    heiss_gearbox gearbox (
        .clk      (clk),
        .clk250   (clk250),
        .rst_n    (rst_n),
        .wr_data  (send_data),
        .wr_valid (send_valid),
        .ser_d    (ser_d)
    );

    // Raise wr_en on the clock that takes the first word and drop it two clocks after the
    // last. The gearbox sends each word from half a clock to one and a half clocks after
    // it is taken, and the serialiser adds its own latency.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            send_valid_last <= 1'b0;
            wr_en           <= 1'b0;
        end else begin
            send_valid_last <= send_valid;
            wr_en           <= send_valid || send_valid_last;
        end

    // the word phase under test while centring frames its bursts
    assign wp = centring_framing ? trial_phase : word_phase;

    // reads, with the controller's answers to the framing requests taken during training
    heiss_read_enable read_enable (
        .clk       (clk),
        .rst_n     (rst_n),
        .burst     (rd_burst && (!training || centring_framing)),
        .training  (centring_streaming),
        .latency   (read_latency),
        .odt_en    (odt_en),
        .rd_en     (rd_en),
        .deser_rst (deser_rst)
    );

    heiss_read_fifo read_fifo (
        .clk       (clk),
        .rclk      (rclk),
        .rst_n     (rst_n),
        .deser_rst (deser_rst),
        .rq        (rq),
        .rd_data   (rd_data),
        .rd_valid  (rd_valid)
    );

endmodule
