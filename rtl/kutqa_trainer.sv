module kutqa_trainer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       half_rate,
    input  logic [7:0] timeout_limit,
    input  logic [3:0] settle_clocks,
    input  logic [5:0] count_words,
    input  logic [3:0] minimum_width,
    input  logic [5:0] park90,
    input  logic [6:0] full_pitch0,
    input  logic [6:0] full_pitch90,
    input  logic       full_pitch_valid,
    input  logic [5:0] full_dqs0,
    input  logic [5:0] full_dqs90,
    input  logic       checked,
    input  logic [2:0] errors0,
    input  logic [2:0] errors1,
    input  logic [2:0] errors2,
    input  logic [2:0] errors3,
    input  logic [4:0] errors_all,
    input  logic       dropped,
    output logic       busy,
    output logic       finished,
    output logic       failed,
    output logic [3:0] fail_cause,
    output logic [2:0] state,
    output logic [2:0] fail_state,
    output logic [5:0] dqs0,
    output logic [5:0] dqs90,
    output logic [6:0] width0,
    output logic [6:0] width90,
    output logic [6:0] pitch0,
    output logic [6:0] pitch90,
    output logic       pitch_found,
    output logic       hold_alignment
);

    import kutqa_pkg::*;

    localparam int SLOTS = 4;

    localparam logic [2:0] PLACE_WAIT  = 3'd0;
    localparam logic [2:0] PLACE_SETUP = 3'd1;
    localparam logic [2:0] PLACE_DOWN  = 3'd2;
    localparam logic [2:0] PLACE_TEST  = 3'd3;
    localparam logic [2:0] PLACE_KEEP  = 3'd4;
    localparam logic [2:0] PLACE_END   = 3'd5;

    localparam logic [2:0] PICK_BEST     = 3'd0;
    localparam logic [2:0] PICK_QUALIFY  = 3'd1;
    localparam logic [2:0] PICK_FIRST    = 3'd2;
    localparam logic [2:0] PICK_DISTANCE = 3'd3;
    localparam logic [2:0] PICK_NEAREST  = 3'd4;

    // the last candidate code in range, in half codes, so that rounding stays within 63
    localparam logic [8:0] LAST_HALF_CODE = 9'd126;

    logic half;
    logic strobe90;

    // windows of the sweep in progress
    logic [SLOTS-1:0]      window_valid;
    logic [SLOTS-1:0][5:0] window_start, window_end, window_centre;
    logic [SLOTS-1:0][6:0] window_length;

    // failing gaps of the sweep in progress, centres in half codes
    logic       run_seen;
    logic [5:0] last_end;
    logic       gap_pending;
    logic [6:0] gap_value;
    logic [1:0] gaps;
    logic [6:0] first_gap;
    logic [6:0] sweep_pitch;
    logic       found0;

    // candidates of each strobe: code and width of the window that holds it, and the dqs0 preference score
    logic [SLOTS-1:0]      valid0, valid90, tried0, tried90;
    logic [SLOTS-1:0][5:0] codes0, codes90;
    logic [SLOTS-1:0][6:0] widths0, widths90, scores0;
    logic [1:0]            pick0, pick90;
    logic [5:0]            chosen0;
    logic [6:0]            best0;
    logic [SLOTS-1:0]      qualified;
    logic [SLOTS-1:0][5:0] distance;

    // placement and pick steps, and the 1 Gb/s candidates in half codes at cursor plus whole strides
    logic [2:0]            place_step;
    logic [2:0]            pick_step;
    logic [8:0]            cursor;
    logic [7:0]            stride;
    logic                  by_gap;
    logic [1:0]            filled;
    logic [SLOTS-1:0]      holds;
    logic [SLOTS-1:0][8:0] to_start, to_end;

    // one code step: settle, then count words
    logic       counting;
    logic       sweep_end;
    logic [3:0] settle_left;
    logic [7:0] words;
    logic [7:0] step_clocks;
    logic [5:0] code;
    logic [7:0] errors_a, errors_b;
    logic       run_open;
    logic [5:0] run_start, run_end;
    logic [6:0] run_length;

    // a run that closed, recorded on the next word clock
    logic       closing;
    logic [5:0] close_start, close_end;
    logic [6:0] close_length;

    function automatic logic [7:0] add_errors(input logic [7:0] total, input logic [4:0] more);
        logic [8:0] sum;
        sum = 9'(total) + 9'(more);
        return sum[8] ? 8'hff : sum[7:0];
    endfunction

    // the run that ends at this code
    logic       passing;
    logic       close_run;
    logic [5:0] closed_start;
    logic [6:0] closed_length;

    assign passing       = (state == TRAIN_VERIFY) ? errors_a == 8'd0 : (errors_a == 8'd0 && errors_b == 8'd0);
    assign close_run     = (!passing && run_open) || (passing && code == 6'd63);
    assign closed_start  = (passing && !run_open) ? code : run_start;
    assign closed_length = passing ? (run_open ? run_length + 7'd1 : 7'd1) : run_length;

    // a recorded run that is a window, or a passing side of a gap
    logic close_window;
    logic close_side;

    assign close_window = close_length >= 7'(minimum_width);
    assign close_side   = close_window || close_start == 6'd0 || close_end == 6'd63;

    // Slot for the next window: a free one, else the narrowest if the new window is wider. The choice is
    // registered, since windows are recorded at least two word clocks apart.
    logic       free_found, free_next;
    logic [1:0] slot, slot_next;
    logic [6:0] narrowest, narrowest_next;
    logic       insert;

    always_comb begin
        free_next      = 1'b0;
        slot_next      = 2'd0;
        narrowest_next = 7'h7f;
        for (int i = SLOTS - 1; i >= 0; i--) begin
            if (!window_valid[i]) begin
                free_next = 1'b1;
                slot_next = 2'(i);
            end
        end
        if (!free_next) begin
            for (int i = 0; i < SLOTS; i++) begin
                if (window_length[i] < narrowest_next) begin
                    narrowest_next = window_length[i];
                    slot_next      = 2'(i);
                end
            end
        end
    end

    assign insert = close_window && (free_found || close_length > narrowest);

    // highest score among the untried dqs0 candidates
    logic [6:0] best_score;

    always_comb begin
        best_score = 7'd0;
        for (int i = 0; i < SLOTS; i++) begin
            if (valid0[i] && !tried0[i] && scores0[i] > best_score) begin
                best_score = scores0[i];
            end
        end
    end

    // earliest of the untried dqs0 candidates within one of that score, because the strobe path's supply
    // sensitivity grows with its delay
    logic       earliest_found;
    logic [1:0] earliest;

    always_comb begin
        logic [5:0] lowest;
        earliest_found = 1'b0;
        earliest       = 2'd0;
        lowest         = 6'd63;
        for (int i = 0; i < SLOTS; i++) begin
            if (qualified[i] && (!earliest_found || codes0[i] < lowest)) begin
                earliest_found = 1'b1;
                earliest       = 2'(i);
                lowest         = codes0[i];
            end
        end
    end

    // dqs90 candidate nearest the chosen dqs0 code, since both strobes have the same path
    logic       nearest_found;
    logic [1:0] nearest;

    always_comb begin
        logic [6:0] least;
        nearest_found = 1'b0;
        nearest       = 2'd0;
        least         = 7'h7f;
        for (int i = 0; i < SLOTS; i++) begin
            if (valid90[i] && !tried90[i] && 7'(distance[i]) < least) begin
                nearest_found = 1'b1;
                nearest       = 2'(i);
                least         = 7'(distance[i]);
            end
        end
    end

    // window that holds the candidate on test, and its distance from the nearer end
    logic       hit_found;
    logic [1:0] hit;
    logic [8:0] margin;

    always_comb begin
        hit_found = 1'b0;
        hit       = 2'd0;
        for (int i = SLOTS - 1; i >= 0; i--) begin
            if (holds[i]) begin
                hit_found = 1'b1;
                hit       = 2'(i);
            end
        end
        margin = (to_start[hit] < to_end[hit]) ? to_start[hit] : to_end[hit];
    end

    logic sweeping;
    logic evaluate;
    logic realign;
    logic [7:0] words_needed;
    logic [6:0] strobe_pitch;
    logic [5:0] strobe_centre;

    assign sweeping      = state == TRAIN_SWEEP0 || state == TRAIN_SWEEP90;
    assign strobe_pitch  = strobe90 ? full_pitch90 : full_pitch0;
    assign strobe_centre = strobe90 ? full_dqs90 : full_dqs0;

    // The sampler checkers keep their alignment while a run of passing codes is open, so a code that moves a sampler
    // onto the next bit fails. A self-aligning check fails only inside the crossing spread, which one strobe step can
    // pass over, and two eyes then merge into one window. A word dropped by the receive FIFO breaks the alignment, so
    // the code is measured again after the checkers have realigned.
    assign hold_alignment = sweeping && run_open && !realign;

    // a code fails on its first error, so only passing codes take the whole count; the check of the four samplers
    // in order counts four times as many words, more than one PRBS7 period
    assign words_needed = (state == TRAIN_VERIFY) ? {count_words, 2'b00} : {2'b00, count_words};
    assign evaluate     = counting && words != 8'd0
                       && (words >= words_needed || errors_a != 8'd0 || errors_b != 8'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= TRAIN_HALT;
            busy          <= 1'b0;
            finished      <= 1'b0;
            failed        <= 1'b0;
            fail_cause    <= CAUSE_NONE;
            fail_state    <= TRAIN_HALT;
            dqs0          <= 6'd0;
            dqs90         <= 6'd0;
            width0        <= 7'd0;
            width90       <= 7'd0;
            pitch0        <= 7'd0;
            pitch90       <= 7'd0;
            pitch_found   <= 1'b0;
            found0        <= 1'b0;
            half          <= 1'b0;
            strobe90      <= 1'b0;
            window_valid  <= '0;
            window_start  <= '0;
            window_end    <= '0;
            window_centre <= '0;
            window_length <= '0;
            run_seen      <= 1'b0;
            last_end      <= 6'd0;
            gap_pending   <= 1'b0;
            gap_value     <= 7'd0;
            gaps          <= 2'd0;
            first_gap     <= 7'd0;
            sweep_pitch   <= 7'd0;
            valid0        <= '0;
            valid90       <= '0;
            tried0        <= '0;
            tried90       <= '0;
            codes0        <= '0;
            codes90       <= '0;
            widths0       <= '0;
            widths90      <= '0;
            scores0       <= '0;
            pick0         <= 2'd0;
            pick90        <= 2'd0;
            chosen0       <= 6'd0;
            best0         <= 7'd0;
            qualified     <= '0;
            distance      <= '0;
            place_step    <= PLACE_WAIT;
            pick_step     <= PICK_BEST;
            cursor        <= 9'd0;
            stride        <= 8'd0;
            by_gap        <= 1'b0;
            filled        <= 2'd0;
            holds         <= '0;
            to_start      <= '0;
            to_end        <= '0;
            counting      <= 1'b0;
            sweep_end     <= 1'b0;
            settle_left   <= 4'd0;
            words         <= 8'd0;
            step_clocks   <= 8'd0;
            code          <= 6'd0;
            errors_a      <= 8'd0;
            errors_b      <= 8'd0;
            run_open      <= 1'b0;
            run_start     <= 6'd0;
            run_end       <= 6'd0;
            run_length    <= 7'd0;
            closing       <= 1'b0;
            close_start   <= 6'd0;
            close_end     <= 6'd0;
            close_length  <= 7'd0;
            realign       <= 1'b0;
            free_found    <= 1'b1;
            slot          <= 2'd0;
            narrowest     <= 7'h7f;
        end else begin
            finished    <= 1'b0;
            failed      <= 1'b0;
            step_clocks <= (step_clocks != 8'hff) ? step_clocks + 8'd1 : step_clocks;
            free_found  <= free_next;
            slot        <= slot_next;
            narrowest   <= narrowest_next;

            // Record a closed run. A gap is the run of failing codes between two passing sides, each a window of
            // the minimum width or more or a run at a range end. A narrower run between failing codes counts with
            // the gap, because a code inside the crossing spread can pass by chance and would split it.
            if (closing) begin
                closing <= 1'b0;
                if (close_side) begin
                    run_seen <= 1'b1;
                    last_end <= close_end;
                    if (run_seen) begin
                        gap_pending <= 1'b1;
                        gap_value   <= 7'(last_end) + 7'(close_start);
                    end
                end
                if (insert) begin
                    window_valid[slot]  <= 1'b1;
                    window_start[slot]  <= close_start;
                    window_end[slot]    <= close_end;
                    window_centre[slot] <= 6'((7'(close_start) + 7'(close_end)) >> 1);
                    window_length[slot] <= close_length;
                end
            end

            // the pitch is the distance between the first two gaps' centres
            if (gap_pending) begin
                gap_pending <= 1'b0;
                if (gaps == 2'd0) begin
                    first_gap <= gap_value;
                end else if (gaps == 2'd1) begin
                    sweep_pitch <= gap_value - first_gap;
                end
                if (gaps != 2'd3) begin
                    gaps <= gaps + 2'd1;
                end
            end

            // every start clears the window state of both strobes, so that a retraining picks exactly what a
            // training from reset picks
            if (start && !busy) begin
                half          <= half_rate;
                strobe90      <= 1'b0;
                fail_cause    <= CAUSE_NONE;
                fail_state    <= TRAIN_HALT;
                width0        <= 7'd0;
                width90       <= 7'd0;
                pitch0        <= 7'd0;
                pitch90       <= 7'd0;
                pitch_found   <= 1'b0;
                found0        <= 1'b0;
                window_valid  <= '0;
                run_seen      <= 1'b0;
                gap_pending   <= 1'b0;
                gaps          <= 2'd0;
                closing       <= 1'b0;
                valid0        <= '0;
                valid90       <= '0;
                tried0        <= '0;
                tried90       <= '0;
                pick0         <= 2'd0;
                pick90        <= 2'd0;
                chosen0       <= 6'd0;
                distance      <= '0;
                place_step    <= PLACE_WAIT;
                pick_step     <= PICK_BEST;
                code          <= 6'd0;
                dqs0          <= 6'd0;
                dqs90         <= park90;
                words         <= 8'd0;
                errors_a      <= 8'd0;
                errors_b      <= 8'd0;
                run_open      <= 1'b0;
                run_start     <= 6'd0;
                run_end       <= 6'd0;
                run_length    <= 7'd0;
                realign       <= 1'b0;
                sweep_end     <= 1'b0;
                counting      <= 1'b0;
                settle_left   <= settle_clocks;
                step_clocks   <= 8'd0;

                // the 1 Gb/s placement needs the window pitch of the 2 Gb/s training
                if (half_rate && !(full_pitch_valid && full_pitch0 != 7'd0 && full_pitch90 != 7'd0)) begin
                    state      <= TRAIN_FAIL;
                    failed     <= 1'b1;
                    fail_cause <= CAUSE_NO_PITCH;
                end else begin
                    state <= TRAIN_SWEEP0;
                    busy  <= 1'b1;
                end
            end else if (busy && step_clocks >= timeout_limit) begin
                state      <= TRAIN_FAIL;
                busy       <= 1'b0;
                failed     <= 1'b1;
                fail_cause <= CAUSE_TIMEOUT;
                fail_state <= state;
            end else if (sweep_end) begin
                sweep_end   <= 1'b0;
                step_clocks <= 8'd0;
                state       <= TRAIN_PLACE;
                place_step  <= PLACE_WAIT;
            end else begin
                case (state)
                    TRAIN_SWEEP0, TRAIN_SWEEP90, TRAIN_VERIFY: begin
                        if (dropped && hold_alignment) begin
                            realign     <= 1'b1;
                            counting    <= 1'b0;
                            settle_left <= settle_clocks;
                            step_clocks <= 8'd0;
                        end else if (!counting) begin
                            if (settle_left == 4'd0) begin
                                realign     <= 1'b0;
                                counting    <= 1'b1;
                                words       <= 8'd0;
                                errors_a    <= 8'd0;
                                errors_b    <= 8'd0;
                                step_clocks <= 8'd0;
                            end else begin
                                settle_left <= settle_left - 4'd1;
                            end
                        end else if (evaluate) begin
                            counting    <= 1'b0;
                            settle_left <= settle_clocks;
                            step_clocks <= 8'd0;
                            if (sweeping) begin
                                if (passing) begin
                                    run_open   <= 1'b1;
                                    run_start  <= closed_start;
                                    run_end    <= code;
                                    run_length <= closed_length;
                                end
                                if (close_run) begin
                                    run_open     <= 1'b0;
                                    closing      <= 1'b1;
                                    close_start  <= closed_start;
                                    close_end    <= passing ? code : run_end;
                                    close_length <= closed_length;
                                end
                                if (code == 6'd63) begin
                                    sweep_end <= 1'b1;
                                end else begin
                                    code <= code + 6'd1;
                                    if (state == TRAIN_SWEEP0) begin
                                        dqs0 <= code + 6'd1;
                                    end else begin
                                        dqs90 <= code + 6'd1;
                                    end
                                end
                            end else if (passing) begin
                                state    <= TRAIN_DONE;
                                busy     <= 1'b0;
                                finished <= 1'b1;
                                width0   <= widths0[pick0];
                                width90  <= widths90[pick90];
                            end else begin
                                state           <= TRAIN_PICK;
                                pick_step       <= PICK_NEAREST;
                                tried90[pick90] <= 1'b1;
                            end
                        end else if (checked) begin
                            words <= (words != 8'hff) ? words + 8'd1 : words;
                            if (state == TRAIN_SWEEP0) begin
                                errors_a <= add_errors(errors_a, 5'(errors0));
                                errors_b <= add_errors(errors_b, 5'(errors2));
                            end else if (state == TRAIN_SWEEP90) begin
                                errors_a <= add_errors(errors_a, 5'(errors1));
                                errors_b <= add_errors(errors_b, 5'(errors3));
                            end else begin
                                errors_a <= add_errors(errors_a, errors_all);
                            end
                        end
                    end

                    // The strobe's candidates from its sweep. At 2 Gb/s they are the window centres, preferred by
                    // width. At 1 Gb/s both windows can be cut by the range ends, so each candidate is a gap centre
                    // plus or minus the 2 Gb/s pitch (half a 1 Gb/s unit interval), earliest first. With no gap in
                    // range the candidates lie half a pitch from the 2 Gb/s code plus whole pitches, every other one
                    // an eye centre, and the one farthest inside its window is preferred.
                    TRAIN_PLACE: begin
                        case (place_step)
                            PLACE_WAIT: place_step <= PLACE_SETUP;

                            PLACE_SETUP: begin
                                filled <= 2'd0;
                                if (!half) begin
                                    if (!strobe90) begin
                                        valid0  <= window_valid;
                                        codes0  <= window_centre;
                                        widths0 <= window_length;
                                        scores0 <= window_length;
                                        pitch0  <= sweep_pitch;
                                        found0  <= gaps >= 2'd2;
                                    end else begin
                                        valid90     <= window_valid;
                                        codes90     <= window_centre;
                                        widths90    <= window_length;
                                        pitch90     <= sweep_pitch;
                                        pitch_found <= found0 && gaps >= 2'd2;
                                    end
                                    place_step <= PLACE_END;
                                end else begin
                                    by_gap <= gaps != 2'd0;
                                    if (gaps != 2'd0) begin
                                        cursor <= 9'(first_gap) + 9'(strobe_pitch);
                                        stride <= {strobe_pitch, 1'b0};
                                    end else begin
                                        cursor <= {2'b00, strobe_centre, 1'b0} + 9'(strobe_pitch >> 1);
                                        stride <= 8'(strobe_pitch);
                                    end
                                    place_step <= PLACE_DOWN;
                                end
                            end

                            PLACE_DOWN: begin
                                if (cursor >= 9'(stride)) begin
                                    cursor <= cursor - 9'(stride);
                                end else begin
                                    place_step <= PLACE_TEST;
                                end
                            end

                            PLACE_TEST: begin
                                if (cursor > LAST_HALF_CODE
                                        || (strobe90 ? valid90[SLOTS-1] : valid0[SLOTS-1])) begin
                                    place_step <= PLACE_END;
                                end else begin
                                    for (int i = 0; i < SLOTS; i++) begin
                                        holds[i]    <= window_valid[i] && cursor >= {2'b00, window_start[i], 1'b0}
                                                    && cursor <= {2'b00, window_end[i], 1'b0};
                                        to_start[i] <= cursor - {2'b00, window_start[i], 1'b0};
                                        to_end[i]   <= {2'b00, window_end[i], 1'b0} - cursor;
                                    end
                                    place_step <= PLACE_KEEP;
                                end
                            end

                            PLACE_KEEP: begin
                                if (hit_found) begin
                                    filled <= filled + 2'd1;
                                    if (!strobe90) begin
                                        valid0[filled]  <= 1'b1;
                                        codes0[filled]  <= 6'((cursor + 9'd1) >> 1);
                                        widths0[filled] <= window_length[hit];
                                        scores0[filled] <= by_gap ? 7'd0 : 7'({margin, 1'b0});
                                    end else begin
                                        valid90[filled]  <= 1'b1;
                                        codes90[filled]  <= 6'((cursor + 9'd1) >> 1);
                                        widths90[filled] <= window_length[hit];
                                    end
                                end
                                cursor     <= cursor + 9'(stride);
                                place_step <= PLACE_TEST;
                            end

                            default: begin
                                if (!strobe90 && valid0 == '0) begin
                                    state      <= TRAIN_FAIL;
                                    busy       <= 1'b0;
                                    failed     <= 1'b1;
                                    fail_cause <= CAUSE_NO_WINDOW0;
                                    fail_state <= TRAIN_SWEEP0;
                                end else if (strobe90 && valid90 == '0) begin
                                    state      <= TRAIN_FAIL;
                                    busy       <= 1'b0;
                                    failed     <= 1'b1;
                                    fail_cause <= CAUSE_NO_WINDOW90;
                                    fail_state <= TRAIN_SWEEP90;
                                end else begin
                                    state     <= TRAIN_PICK;
                                    pick_step <= strobe90 ? PICK_DISTANCE : PICK_BEST;
                                end
                            end
                        endcase
                    end

                    // try the dqs0 candidates in order of preference, and for each the dqs90 candidates nearest
                    // first, until the four samplers' bits pass in order; each step is one word clock
                    TRAIN_PICK: begin
                        step_clocks <= 8'd0;
                        case (pick_step)
                            PICK_BEST: begin
                                best0     <= best_score;
                                pick_step <= PICK_QUALIFY;
                            end

                            PICK_QUALIFY: begin
                                for (int i = 0; i < SLOTS; i++) begin
                                    qualified[i] <= valid0[i] && !tried0[i] && 8'(scores0[i]) + 8'd1 >= 8'(best0);
                                end
                                pick_step <= PICK_FIRST;
                            end

                            PICK_FIRST: begin
                                if (!earliest_found) begin
                                    state      <= TRAIN_FAIL;
                                    busy       <= 1'b0;
                                    failed     <= 1'b1;
                                    fail_cause <= CAUSE_NO_ORDER;
                                    fail_state <= state;
                                end else if (!strobe90) begin
                                    pick0        <= earliest;
                                    chosen0      <= codes0[earliest];
                                    dqs0         <= codes0[earliest];
                                    state        <= TRAIN_SWEEP90;
                                    strobe90     <= 1'b1;
                                    window_valid <= '0;
                                    run_seen     <= 1'b0;
                                    gaps         <= 2'd0;
                                    code         <= 6'd0;
                                    dqs90        <= 6'd0;
                                    run_open     <= 1'b0;
                                    counting     <= 1'b0;
                                    settle_left  <= settle_clocks;
                                end else begin
                                    pick0     <= earliest;
                                    chosen0   <= codes0[earliest];
                                    pick_step <= PICK_DISTANCE;
                                end
                            end

                            PICK_DISTANCE: begin
                                for (int i = 0; i < SLOTS; i++) begin
                                    distance[i] <= (codes90[i] > chosen0) ? codes90[i] - chosen0
                                                                          : chosen0 - codes90[i];
                                end
                                pick_step <= PICK_NEAREST;
                            end

                            default: begin
                                if (nearest_found) begin
                                    state       <= TRAIN_VERIFY;
                                    pick90      <= nearest;
                                    dqs0        <= chosen0;
                                    dqs90       <= codes90[nearest];
                                    counting    <= 1'b0;
                                    settle_left <= settle_clocks;
                                end else begin
                                    tried0[pick0] <= 1'b1;
                                    tried90       <= '0;
                                    pick_step     <= PICK_BEST;
                                end
                            end
                        endcase
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
