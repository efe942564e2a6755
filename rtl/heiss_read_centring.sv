// Read centring over strobe delay and Vref
`timescale 1ns/1ps

module heiss_read_centring (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,
    input  logic [5:0]   vref_start,
    input  logic [5:0]   vref_idle_code,
    input  logic [5:0]   delay_idle_code,
    input  logic [127:0] rd_data,
    input  logic         rd_valid,
    output logic [5:0]   vref_code,
    output logic [5:0]   dly_code,
    output logic         streaming,
    output logic         framing,
    output logic         read_request,
    output logic [2:0]   trial_phase,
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
    localparam logic [6:0] MIN_WINDOW   = 7'd4;
    localparam logic [2:0] LAST_PHASE   = 3'd4;

    // Also drop the words already inside the read path when a code changes. The samplers'
    // output reaches rd_data about three words later (8:16 pairing, FIFO pointer synchroniser
    // and output register), and those words were taken at the old code.
    localparam int         PIPELINE_WORDS = 3;
    localparam logic [3:0] WAIT_WORDS     = 4'(SETTLE_WORDS + PIPELINE_WORDS);

    // The receiver closes and the FIFO drains before the first framing burst. Each burst then
    // gets a fixed listening window, which covers a read latency of 15 clocks, the receiver's
    // three open clocks and the FIFO's synchroniser, so no word of one burst reaches the next.
    localparam logic [5:0] QUIET_CLOCKS  = 6'd16;
    localparam logic [5:0] LISTEN_CLOCKS = 6'd32;

    typedef enum logic [3:0] {
        IDLE, SETTLE, CHECK, JUDGE, ANALYSE, RUN, CENTRE, QUIET, REQUEST, LISTEN, NEXT_PHASE, FRAMED
    } state_t;

    localparam logic [1:0] SWEEP_DELAY  = 2'd0;
    localparam logic [1:0] SWEEP_VREF   = 2'd1;
    localparam logic [1:0] SWEEP_RECENT = 2'd2;

    state_t       state;
    logic [1:0]   sweep;
    logic         retried;
    logic [5:0]   code;
    logic [5:0]   judged_code;
    logic [3:0]   word_count;
    logic [6:0]   passing;
    logic [63:0]  delay_pass;
    logic [63:0]  vref_pass;
    logic [63:0]  excluded;
    logic [6:0]   scan;
    logic         in_run;
    logic [5:0]   run_first;
    logic         found;
    logic [7:0]   found_score;
    logic [5:0]   found_first;
    logic [5:0]   found_last;
    logic [8:0]   step;
    logic [7:0]   run_length;
    logic [6:0]   run_start;
    logic [7:0]   best_length;
    logic [6:0]   best_start;
    logic [6:0]   best_end;
    logic [5:0]   centred_vref;
    logic [5:0]   window_code;
    logic [5:0]   clock_count;
    logic         heard;
    logic         heard_match;
    logic [2:0]   match_count;
    logic [2:0]   matched_phase;
    logic         framing_started;

    logic [15:0]  checker_errors [8];
    logic         point_pass;
    logic         checker_restart;
    logic         checker_valid;
    logic [6:0]   passing_total;
    logic         sweep_on_delay;
    logic         scan_pass;
    logic [5:0]   run_last_code;
    logic [6:0]   run_size;
    logic         run_whole;
    logic [6:0]   run_span;
    logic [7:0]   run_score;
    logic         run_ends;
    logic         run_eligible;
    logic [6:0]   found_sum;
    logic         vref_good;
    logic         vref_last;
    logic [7:0]   vref_run_next;
    logic [6:0]   vref_sum;
    logic [134:0] burst_stream;
    logic [127:0] burst_expected;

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

    // first burst word of every pin, PRBS7 from the all-ones seed with pin p 16p bits ahead
    assign burst_stream[6:0] = 7'h7f;
    for (genvar i = 0; i < 128; i++) begin : burst_recursion
        assign burst_stream[i + 7] = burst_stream[i + 1] ^ burst_stream[i];
    end
    assign burst_expected = burst_stream[134:7];

    // Scan the delay sweep's passing codes for windows, one code a clock, with code 64 closing
    // the last run. A window with failing codes on both sides scores its centre's distance from
    // mid-range; one cut by a range end scores after every whole window, the longer first.
    assign scan_pass     = scan < 7'd64 && delay_pass[scan[5:0]];
    assign run_last_code = 6'(scan - 7'd1);
    assign run_size      = {1'b0, run_last_code} - {1'b0, run_first} + 7'd1;
    assign run_whole     = run_first != 6'd0 && scan != 7'd64;
    assign run_span      = {1'b0, run_first} + {1'b0, run_last_code};
    assign run_ends      = in_run && !scan_pass;
    assign run_eligible  = run_ends && run_size >= MIN_WINDOW && !excluded[run_first];

    always_comb begin
        if (run_whole)
            run_score = {1'b0, run_span >= 7'd63 ? run_span - 7'd63 : 7'd63 - run_span};
        else
            run_score = 8'd192 - {1'b0, run_size};
    end

    assign found_sum = {1'b0, found_first} + {1'b0, found_last};

    // longest run of passing Vref codes, a half rounded upward at its centre
    assign vref_good = vref_pass[step[5:0]];
    assign vref_last = step == 9'd63;
    assign vref_run_next = vref_good ? run_length + 8'd1 : '0;
    assign vref_sum = {1'b0, best_start[5:0]} + {1'b0, best_end[5:0]} + 7'd1;

    // hold the receiver open through the sweeps, then let each framing burst open it
    assign streaming = busy && !framing_started;
    assign framing   = busy && framing_started;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            vref_code     <= 6'd31;
            dly_code      <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            read_request  <= 1'b0;
            trial_phase   <= '0;
            vref_result   <= 6'd31;
            delay_result  <= '0;
            phase_result  <= '0;
            sweep         <= SWEEP_DELAY;
            retried       <= 1'b0;
            code          <= '0;
            judged_code   <= '0;
            word_count    <= '0;
            passing       <= '0;
            delay_pass    <= '0;
            vref_pass     <= '0;
            excluded      <= '0;
            scan          <= '0;
            in_run        <= 1'b0;
            run_first     <= '0;
            found         <= 1'b0;
            found_score   <= '0;
            found_first   <= '0;
            found_last    <= '0;
            step          <= '0;
            run_length    <= '0;
            run_start     <= '0;
            best_length   <= '0;
            best_start    <= '0;
            best_end      <= '0;
            centred_vref  <= '0;
            window_code   <= '0;
            clock_count   <= '0;
            heard         <= 1'b0;
            heard_match   <= 1'b0;
            match_count   <= '0;
            matched_phase   <= '0;
            framing_started <= 1'b0;
        end else begin
            done         <= 1'b0;
            fail         <= 1'b0;
            read_request <= 1'b0;

            if (abort && state != IDLE) begin
                state <= IDLE;
                busy  <= 1'b0;
            end else case (state)
                IDLE: begin
                    // follow the register codes while idle
                    vref_code <= vref_idle_code;
                    dly_code  <= delay_idle_code;
                    if (start) begin
                        // start the first delay sweep at vref_start
                        busy            <= 1'b1;
                        framing_started <= 1'b0;
                        state           <= SETTLE;
                        sweep           <= SWEEP_DELAY;
                        retried         <= 1'b0;
                        centred_vref    <= vref_start;
                        code            <= '0;
                        word_count      <= '0;
                        passing         <= '0;
                        delay_pass      <= '0;
                        dly_code        <= '0;
                        vref_code       <= vref_start;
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
                            state       <= JUDGE;
                            judged_code <= code;

                            // step to the next code while the point is judged
                            if (code != 6'd63) begin
                                code <= code + 6'd1;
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
                    if (sweep_on_delay) delay_pass[judged_code] <= point_pass;
                    else                vref_pass[judged_code]  <= point_pass;

                    if (judged_code != 6'd63) begin
                        // count this clock's word towards the settling
                        state      <= SETTLE;
                        word_count <= {3'd0, rd_valid};
                    end else if (passing_total < MIN_PASSING && !retried) begin
                        // sweep once more
                        retried <= 1'b1;
                        state   <= SETTLE;
                        code    <= '0;
                        passing <= '0;
                        if (sweep_on_delay) dly_code  <= '0;
                        else                vref_code <= '0;
                    end else if (passing_total < MIN_PASSING) begin
                        // count a failure
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        fail  <= 1'b1;
                    end else if (sweep_on_delay) begin
                        state    <= ANALYSE;
                        retried  <= 1'b0;
                        excluded <= '0;
                        scan     <= '0;
                        in_run   <= 1'b0;
                        found    <= 1'b0;
                    end else begin
                        state       <= RUN;
                        retried     <= 1'b0;
                        step        <= '0;
                        run_length  <= '0;
                        best_length <= '0;
                    end
                end

                ANALYSE: begin
                    // pick the best window not yet excluded
                    if (run_eligible && (!found || run_score < found_score)) begin
                        found       <= 1'b1;
                        found_score <= run_score;
                        found_first <= run_first;
                        found_last  <= run_last_code;
                    end
                    if (scan_pass && !in_run)
                        run_first <= scan[5:0];
                    in_run <= scan_pass;
                    scan   <= scan + 7'd1;

                    if (scan == 7'd64) begin
                        if (!found && !run_eligible) begin
                            // no window left, or none framed at word phase 0 to 4
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end else begin
                            state <= CENTRE;
                        end
                    end
                end

                CENTRE: begin
                    window_code <= found_sum[6:1];
                    if (sweep == SWEEP_DELAY) begin
                        // sweep Vref at the window's centre
                        sweep      <= SWEEP_VREF;
                        state      <= SETTLE;
                        code       <= '0;
                        word_count <= '0;
                        passing    <= '0;
                        vref_pass  <= '0;
                        dly_code   <= found_sum[6:1];
                        vref_code  <= '0;
                    end else if (sweep == SWEEP_VREF) begin
                        // centre Vref, then sweep the delay once more
                        centred_vref <= vref_sum[6:1];
                        sweep        <= SWEEP_RECENT;
                        state        <= SETTLE;
                        code         <= '0;
                        word_count   <= '0;
                        passing      <= '0;
                        delay_pass   <= '0;
                        dly_code     <= '0;
                        vref_code    <= vref_sum[6:1];
                    end else begin
                        // frame the window's centre at each word phase
                        state           <= QUIET;
                        framing_started <= 1'b1;
                        dly_code        <= found_sum[6:1];
                        clock_count     <= '0;
                        trial_phase     <= '0;
                        match_count     <= '0;
                    end
                end

                RUN: begin
                    // find the longest run of passing Vref codes
                    run_length <= vref_run_next;
                    if (vref_good && run_length == '0)
                        run_start <= step[6:0];
                    if (vref_good && vref_run_next > best_length) begin
                        best_length <= vref_run_next;
                        best_start  <= run_length == '0 ? step[6:0] : run_start;
                        best_end    <= step[6:0];
                    end
                    step <= step + 9'd1;
                    if (vref_last)
                        state <= CENTRE;
                end

                QUIET: begin
                    // let the receiver close and the FIFO drain
                    clock_count <= clock_count + 6'd1;
                    if (clock_count == QUIET_CLOCKS - 6'd1)
                        state <= REQUEST;
                end

                REQUEST: begin
                    // ask for one burst at the trial word phase
                    read_request <= 1'b1;
                    state        <= LISTEN;
                    clock_count  <= '0;
                    heard        <= 1'b0;
                    heard_match  <= 1'b0;
                end

                LISTEN: begin
                    // compare the burst's first word on every pin
                    clock_count <= clock_count + 6'd1;
                    if (rd_valid && !heard) begin
                        heard       <= 1'b1;
                        heard_match <= rd_data == burst_expected;
                    end
                    if (clock_count == LISTEN_CLOCKS - 6'd1)
                        state <= NEXT_PHASE;
                end

                NEXT_PHASE: begin
                    if (heard && heard_match) begin
                        match_count   <= match_count + 3'd1;
                        matched_phase <= trial_phase;
                    end
                    if (trial_phase == LAST_PHASE) begin
                        state <= FRAMED;
                    end else begin
                        trial_phase <= trial_phase + 3'd1;
                        state       <= REQUEST;
                    end
                end

                FRAMED: begin
                    if (match_count == 3'd1) begin
                        state        <= IDLE;
                        busy         <= 1'b0;
                        done         <= 1'b1;
                        vref_result  <= centred_vref;
                        delay_result <= window_code;
                        phase_result <= matched_phase;
                    end else if (match_count == 3'd0) begin
                        // the window lies outside word phases 0 to 4, so try the next one
                        excluded[found_first] <= 1'b1;
                        state  <= ANALYSE;
                        scan   <= '0;
                        in_run <= 1'b0;
                        found  <= 1'b0;
                    end else begin
                        // more than one phase matched
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        fail  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
