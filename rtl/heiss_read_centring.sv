// Read centring over strobe delay and Vref
`timescale 1ns/1ps

module heiss_read_centring (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,
    input  logic [15:0]  ui_codes,
    input  logic [15:0]  base_codes,
    input  logic [5:0]   vref_start,
    input  logic [5:0]   vref_idle_code,
    input  logic [5:0]   delay_idle_code,
    input  logic [127:0] rd_data,
    input  logic         rd_valid,
    output logic [5:0]   vref_code,
    output logic [5:0]   dly_code,
    output logic         busy,
    output logic         done,
    output logic         fail,
    output logic [5:0]   vref_result,
    output logic [5:0]   delay_result,
    output logic [2:0]   phase_result
);

    localparam int         SETTLE_WORDS = 2;
    localparam int         CHECK_WORDS  = 4;
    localparam logic [6:0] MIN_PASSING  = 7'd8;

    // Also drop the words already inside the read path when a code changes. The samplers'
    // output reaches rd_data about three words later (8:16 pairing, FIFO pointer synchroniser
    // and output register), and those words were taken at the old code.
    localparam int         PIPELINE_WORDS = 3;
    localparam logic [3:0] WAIT_WORDS     = 4'(SETTLE_WORDS + PIPELINE_WORDS);

    // one UI must lie between one and 127 delay codes
    localparam logic [15:0] UI_MIN = 16'd16;
    localparam logic [15:0] UI_MAX = 16'd2032;

    typedef enum logic [3:0] {
        IDLE, DIVIDE, SETTLE, CHECK, JUDGE, RUN, CENTRE, MAP, CHOOSE
    } state_t;

    localparam logic [1:0] SWEEP_DELAY  = 2'd0;
    localparam logic [1:0] SWEEP_VREF   = 2'd1;
    localparam logic [1:0] SWEEP_RECENT = 2'd2;

    state_t       state;
    logic [1:0]   sweep;
    logic         retried;
    logic [4:0]   divide_bit;
    logic [15:0]  base_phase;
    logic [15:0]  phase;
    logic [5:0]   code;
    logic [5:0]   judged_code;
    logic [6:0]   judged_bin;
    logic [3:0]   word_count;
    logic [6:0]   passing;
    logic [127:0] seen;
    logic [127:0] failed;
    logic [63:0]  vref_pass;
    logic [7:0]   circle_bins;
    logic [8:0]   step;
    logic [7:0]   run_length;
    logic [6:0]   run_start;
    logic [7:0]   best_length;
    logic [6:0]   best_start;
    logic [6:0]   best_end;
    logic [15:0]  centre;
    logic [2:0]   multiple;
    logic [18:0]  multiple_ui;
    logic         found;
    logic [5:0]   found_code;
    logic [2:0]   found_phase;
    logic [6:0]   found_distance;
    logic [5:0]   centred_vref;

    logic [15:0]  checker_errors [8];
    logic         point_pass;
    logic         checker_restart;
    logic         checker_valid;
    logic [6:0]   passing_total;
    logic [16:0]  remainder_shift;
    logic [15:0]  remainder_next;
    logic [15:0]  phase_step;
    logic [6:0]   bin;
    logic         sweep_on_delay;
    logic [6:0]   run_bin;
    logic         run_fail;
    logic         run_pass;
    logic [7:0]   run_pending;
    logic [7:0]   run_pending_next;
    logic [7:0]   run_length_next;
    logic [6:0]   run_start_next;
    logic         run_last;
    logic [6:0]   vref_sum;
    logic [8:0]   step_wrapped;
    logic [6:0]   step_bin;
    logic [6:0]   step_code;
    logic         vref_good;
    logic [16:0]  window_low;
    logic [16:0]  window_end;
    logic [16:0]  window_high;
    logic [16:0]  window_half;
    logic [17:0]  window_sum;
    logic [16:0]  window_centre;
    logic signed [19:0] target;
    logic signed [19:0] rounded;
    logic [5:0]   candidate;
    logic signed [19:0] offset;
    logic signed [3:0]  candidate_phase;
    logic [6:0]   candidate_distance;
    logic         candidate_ok;

    // check every pin
    assign checker_restart = state == SETTLE;
    assign checker_valid   = state == CHECK && rd_valid;

    for (genvar pin = 0; pin < 8; pin++) begin : checkers
        heiss_prbs7_check pin_checker (
            .clk     (clk),
            .rst_n   (rst_n),
            .restart (checker_restart),
            .valid   (checker_valid),
            .data    (rd_data[16*pin +: 16]),
            .errors  (checker_errors[pin])
        );
    end

    always_comb begin
        point_pass = 1'b1;
        for (int pin = 0; pin < 8; pin++)
            if (checker_errors[pin] != '0)
                point_pass = 1'b0;
    end

    assign passing_total  = passing + {6'd0, point_pass};
    assign sweep_on_delay = sweep != SWEEP_VREF;

    // base_codes modulo ui_codes, one quotient bit a clock
    assign remainder_shift = {base_phase, base_codes[divide_bit[3:0]]};
    assign remainder_next  = remainder_shift >= {1'b0, ui_codes}
                           ? 16'(remainder_shift - {1'b0, ui_codes})
                           : remainder_shift[15:0];

    // phase of the next delay code within the UI
    always_comb begin
        phase_step = phase + 16'd16;
        if (phase_step >= ui_codes)
            phase_step = phase_step - ui_codes;
    end

    assign bin = phase[10:4];

    // walk the circle of phase bins twice so that a window across its ends is joined
    assign step_wrapped = step - {1'b0, circle_bins};
    assign step_bin     = step >= {1'b0, circle_bins} ? step_wrapped[6:0] : step[6:0];
    assign step_code    = step[6:0];
    assign vref_good    = vref_pass[step[5:0]];

    // An empty bin joins the passing bins on either side of it but never ends a window. Only
    // the narrow last bin can be empty when the delay range spans a UI, and a range shorter
    // than a UI leaves one empty arc.
    always_comb begin
        if (sweep_on_delay) begin
            run_bin  = step_bin;
            run_fail = failed[run_bin];
            run_pass = seen[run_bin] && !failed[run_bin];
            run_last = step == {circle_bins, 1'b0} - 9'd1;
        end else begin
            run_bin  = step_code;
            run_fail = !vref_good;
            run_pass = vref_good;
            run_last = step == 9'd63;
        end

        run_length_next  = run_length;
        run_pending_next = run_pending;
        run_start_next   = run_length == '0 ? run_bin : run_start;
        if (run_fail) begin
            run_length_next  = '0;
            run_pending_next = '0;
        end else if (run_pass) begin
            run_length_next  = run_length + run_pending + 8'd1;
            run_pending_next = '0;
        end else if (run_length != '0) begin
            run_pending_next = run_pending + 8'd1;
        end
    end

    assign vref_sum = {1'b0, best_start[5:0]} + {1'b0, best_end[5:0]} + 7'd1;

    // centre of the window, in phase
    assign window_low    = {6'd0, best_start, 4'd0};
    assign window_end    = {1'b0, best_end} == circle_bins - 8'd1 ? {1'b0, ui_codes} : {6'd0, best_end, 4'd0} + 17'd16;
    assign window_high   = best_end < best_start ? window_end + {1'b0, ui_codes} : window_end;
    assign window_sum    = {1'b0, window_low} + {1'b0, window_high};
    assign window_half   = window_sum[17:1];
    assign window_centre = window_half >= {1'b0, ui_codes} ? window_half - {1'b0, ui_codes} : window_half;

    // The delay code that puts the centre at word phase k lies near k UIs plus the centre,
    // less the path's own delay at code 0. Codes round to nearest, a half upward.
    assign target    = $signed({1'b0, multiple_ui}) + $signed({4'd0, centre}) - $signed({4'd0, base_codes});
    assign rounded   = target + 20'sd8;
    assign candidate = rounded[9:4];
    assign offset    = $signed({4'd0, base_codes}) + $signed({10'd0, candidate, 4'd0}) - $signed({1'b0, multiple_ui});

    // word phase of the candidate, and its distance from mid-range
    always_comb begin
        candidate_phase = $signed({1'b0, multiple});
        if (offset < 0)
            candidate_phase = candidate_phase - 4'sd1;
        else if (offset >= $signed({4'd0, ui_codes}))
            candidate_phase = candidate_phase + 4'sd1;
    end

    assign candidate_distance = candidate >= 6'd32 ? {candidate, 1'b0} - 7'd63 : 7'd63 - {candidate, 1'b0};
    assign candidate_ok       = rounded >= 0 && rounded < 20'sd1024 &&
                                candidate_phase >= 0 && candidate_phase <= 4'sd4;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            vref_code      <= 6'd31;
            dly_code       <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            vref_result    <= 6'd31;
            delay_result   <= '0;
            phase_result   <= '0;
            sweep          <= SWEEP_DELAY;
            retried        <= 1'b0;
            divide_bit     <= '0;
            base_phase     <= '0;
            phase          <= '0;
            code           <= '0;
            judged_code    <= '0;
            judged_bin     <= '0;
            word_count     <= '0;
            passing        <= '0;
            seen           <= '0;
            failed         <= '0;
            vref_pass      <= '0;
            circle_bins    <= '0;
            step           <= '0;
            run_length     <= '0;
            run_pending    <= '0;
            run_start      <= '0;
            best_length    <= '0;
            best_start     <= '0;
            best_end       <= '0;
            centre         <= '0;
            multiple       <= '0;
            multiple_ui    <= '0;
            found          <= 1'b0;
            found_code     <= '0;
            found_phase    <= '0;
            found_distance <= '0;
            centred_vref   <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (abort && state != IDLE) begin
                state <= IDLE;
                busy  <= 1'b0;
            end else case (state)
                IDLE: begin
                    // follow the register codes while idle
                    vref_code <= vref_idle_code;
                    dly_code  <= delay_idle_code;
                    if (start) begin
                        busy <= 1'b1;
                        if (ui_codes < UI_MIN || ui_codes > UI_MAX) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            fail <= 1'b1;
                        end else begin
                            state        <= DIVIDE;
                            sweep        <= SWEEP_DELAY;
                            retried      <= 1'b0;
                            divide_bit   <= 5'd15;
                            base_phase   <= '0;
                            circle_bins  <= 8'((ui_codes + 16'd15) >> 4);
                            centred_vref <= vref_start;
                        end
                    end
                end

                DIVIDE: begin
                    base_phase <= remainder_next;
                    divide_bit <= divide_bit - 5'd1;
                    if (divide_bit == 5'd0) begin
                        // start the first delay sweep at vref_start
                        state      <= SETTLE;
                        code       <= '0;
                        phase      <= remainder_next;
                        word_count <= '0;
                        passing    <= '0;
                        seen       <= '0;
                        failed     <= '0;
                        dly_code   <= '0;
                        vref_code  <= centred_vref;
                    end
                end

                SETTLE: begin
                    // wait for the samplers and the read path to see the new code
                    if (rd_valid) begin
                        word_count <= word_count + 4'd1;
                        if (word_count == WAIT_WORDS - 4'd1) begin
                            state      <= CHECK;
                            word_count <= '0;
                        end
                    end
                end

                CHECK: begin
                    if (rd_valid) begin
                        word_count <= word_count + 4'd1;
                        if (word_count == 4'(CHECK_WORDS - 1)) begin
                            state        <= JUDGE;
                            judged_code  <= code;
                            judged_bin   <= bin;

                            // step to the next code while the point is judged
                            if (code != 6'd63) begin
                                code  <= code + 6'd1;
                                phase <= phase_step;
                                if (sweep_on_delay) dly_code  <= code + 6'd1;
                                else                vref_code <= code + 6'd1;
                            end
                        end
                    end
                end

                JUDGE: begin
                    // record the point
                    passing    <= passing_total;
                    word_count <= '0;
                    if (sweep_on_delay) begin
                        seen[judged_bin] <= 1'b1;
                        if (!point_pass)
                            failed[judged_bin] <= 1'b1;
                    end else begin
                        vref_pass[judged_code] <= point_pass;
                    end

                    if (judged_code != 6'd63) begin
                        // count this clock's word towards the settling
                        state      <= SETTLE;
                        word_count <= {3'd0, rd_valid};
                    end else if (passing_total < MIN_PASSING && !retried) begin
                        // sweep once more
                        retried <= 1'b1;
                        state   <= SETTLE;
                        code    <= '0;
                        phase   <= base_phase;
                        passing <= '0;
                        seen    <= '0;
                        failed  <= '0;
                        if (sweep_on_delay) dly_code  <= '0;
                        else                vref_code <= '0;
                    end else if (passing_total < MIN_PASSING) begin
                        // count a failure
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        fail  <= 1'b1;
                    end else begin
                        state       <= RUN;
                        retried     <= 1'b0;
                        step        <= '0;
                        run_length  <= '0;
                        run_pending <= '0;
                        best_length <= '0;
                    end
                end

                RUN: begin
                    // find the longest run of passing phases or Vref codes
                    run_length  <= run_length_next;
                    run_pending <= run_pending_next;
                    if (run_pass)
                        run_start <= run_start_next;
                    if (run_pass && run_length_next > best_length) begin
                        best_length <= run_length_next;
                        best_start  <= run_start_next;
                        best_end    <= run_bin;
                    end
                    step <= step + 9'd1;
                    if (run_last || (sweep_on_delay && run_length_next >= circle_bins))
                        state <= CENTRE;
                end

                CENTRE: begin
                    if (!sweep_on_delay) begin
                        // centre Vref, a half upward, then centre the delay once more
                        centred_vref <= vref_sum[6:1];
                        sweep        <= SWEEP_RECENT;
                        state        <= SETTLE;
                        code         <= '0;
                        phase        <= base_phase;
                        word_count   <= '0;
                        passing      <= '0;
                        seen         <= '0;
                        failed       <= '0;
                        dly_code     <= '0;
                        vref_code    <= vref_sum[6:1];
                    end else begin
                        state       <= MAP;
                        centre      <= window_centre[15:0];
                        multiple    <= '0;
                        multiple_ui <= '0;
                        found       <= 1'b0;
                    end
                end

                MAP: begin
                    // map the centre phase back to a code at each word phase, nearest mid-range kept
                    if (candidate_ok && (!found || candidate_distance < found_distance)) begin
                        found          <= 1'b1;
                        found_code     <= candidate;
                        found_phase    <= 3'(candidate_phase);
                        found_distance <= candidate_distance;
                    end
                    multiple    <= multiple + 3'd1;
                    multiple_ui <= multiple_ui + {3'd0, ui_codes};
                    if (multiple == 3'd4)
                        state <= CHOOSE;
                end

                CHOOSE: begin
                    if (!found) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        fail  <= 1'b1;
                    end else if (sweep == SWEEP_DELAY) begin
                        // sweep Vref at the centred delay
                        sweep      <= SWEEP_VREF;
                        state      <= SETTLE;
                        code       <= '0;
                        word_count <= '0;
                        passing    <= '0;
                        vref_pass  <= '0;
                        dly_code   <= found_code;
                        vref_code  <= '0;
                    end else begin
                        state        <= IDLE;
                        busy         <= 1'b0;
                        done         <= 1'b1;
                        vref_result  <= centred_vref;
                        delay_result <= found_code;
                        phase_result <= found_phase;
                        dly_code     <= found_code;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
