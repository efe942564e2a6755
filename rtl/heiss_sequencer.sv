// Training sequencer
`timescale 1ns/1ps

module heiss_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        skip_zq,
    input  logic        skip_centring,
    input  logic [15:0] limit,
    input  logic        zq_done,
    input  logic        zq_range_fail,
    input  logic        zq_timed_out,
    input  logic        centring_done,
    input  logic        centring_fail,
    output logic        zq_start,
    output logic        centring_start,
    output logic        stagger_load,
    output logic        abort,
    output logic        training,
    output logic        train_done,
    output logic        train_fail,
    output logic [5:0]  status,
    output logic [15:0] clocks
);

    typedef enum logic [2:0] {IDLE, ZQ, STAGGER, CENTRING, FINISH} state_t;

    state_t state;
    logic   zq_fail;
    logic   zq_timeout;
    logic   centring_failed;
    logic   timeout;
    logic   failing;

    assign status   = {timeout, centring_failed, zq_timeout, zq_fail, train_fail, train_done};
    assign training = state != IDLE;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            zq_start        <= 1'b0;
            centring_start  <= 1'b0;
            stagger_load    <= 1'b0;
            abort           <= 1'b0;
            train_done      <= 1'b0;
            train_fail      <= 1'b0;
            zq_fail         <= 1'b0;
            zq_timeout      <= 1'b0;
            centring_failed <= 1'b0;
            timeout         <= 1'b0;
            failing         <= 1'b0;
            clocks          <= '0;
        end else begin
            zq_start       <= 1'b0;
            centring_start <= 1'b0;
            stagger_load   <= 1'b0;
            abort          <= 1'b0;

            // count word clocks, saturating
            if (state != IDLE && clocks != 16'hffff)
                clocks <= clocks + 16'd1;

            if (state == IDLE) begin
                if (start) begin
                    // clear the last result and begin
                    train_done      <= 1'b0;
                    train_fail      <= 1'b0;
                    zq_fail         <= 1'b0;
                    zq_timeout      <= 1'b0;
                    centring_failed <= 1'b0;
                    timeout         <= 1'b0;
                    failing         <= 1'b0;
                    clocks          <= '0;
                    if (skip_zq) begin
                        state <= STAGGER;
                    end else begin
                        state    <= ZQ;
                        zq_start <= 1'b1;
                    end
                end
            end else if (state != FINISH && clocks >= limit) begin
                // stop on the sequencer time-out
                state      <= FINISH;
                abort      <= 1'b1;
                timeout    <= 1'b1;
                failing    <= 1'b1;
            end else
                case (state)
                    ZQ:
                        if (zq_done) begin
                            zq_fail    <= zq_range_fail;
                            zq_timeout <= zq_timed_out;
                            if (zq_range_fail || zq_timed_out) begin
                                state      <= FINISH;
                                failing    <= 1'b1;
                            end else begin
                                state <= STAGGER;
                            end
                        end

                    STAGGER: begin
                        // look up the stagger code from the pull-up code
                        stagger_load <= 1'b1;
                        if (skip_centring) begin
                            state <= FINISH;
                        end else begin
                            state          <= CENTRING;
                            centring_start <= 1'b1;
                        end
                    end

                    CENTRING:
                        if (centring_done) begin
                            state <= FINISH;
                            if (centring_fail) begin
                                centring_failed <= 1'b1;
                                failing         <= 1'b1;
                            end
                        end

                    default: begin
                        // end the run, pass or fail
                        state      <= IDLE;
                        train_done <= 1'b1;
                        train_fail <= failing;
                    end
                endcase
        end

endmodule
