module kutqa_trainer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] timeout_limit,
    input  logic [3:0] settle_clocks,
    input  logic [5:0] count_words,
    input  logic [3:0] minimum_width,
    input  logic [5:0] park90,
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
    output logic       hold_alignment
);

    import kutqa_pkg::*;

    localparam int WINDOWS = 4;

    // windows found by each sweep, each centre stored as its window closes
    logic [WINDOWS-1:0]      valid0, valid90;
    logic [WINDOWS-1:0][6:0] length0, length90;
    logic [WINDOWS-1:0][5:0] centres0, centres90;
    logic [WINDOWS-1:0]      tried0, tried90;
    logic [1:0]              pick0, pick90;

    // the pick takes two word clocks: distances from the dqs0 centre on trial, then the nearest dqs90 window
    logic                    pick_step;
    logic [5:0]              chosen0;
    logic [WINDOWS-1:0][5:0] distance;

    // one code step: settle, then count words
    logic       counting;
    logic       sweep_end;
    logic [3:0] settle_left;
    logic [7:0] words;
    logic [7:0] step_clocks;
    logic [5:0] code;
    logic [7:0] errors_a, errors_b;
    logic       run_open;
    logic [5:0] run_start;
    logic [6:0] run_length;

    function automatic logic [5:0] centre(input logic [5:0] first, input logic [6:0] length);
        return 6'(7'(first) + ((length - 7'd1) >> 1));
    endfunction

    function automatic logic [7:0] add_errors(input logic [7:0] total, input logic [4:0] more);
        logic [8:0] sum;
        sum = 9'(total) + 9'(more);
        return sum[8] ? 8'hff : sum[7:0];
    endfunction

    // widest untried window of dqs0
    logic       widest_found;
    logic [1:0] widest;
    logic       next_widest_found;
    logic [1:0] next_widest;

    always_comb begin
        logic [6:0] best;
        logic [6:0] next_best;
        widest_found      = 1'b0;
        widest            = 2'd0;
        best              = 7'd0;
        next_widest_found = 1'b0;
        next_widest       = 2'd0;
        next_best         = 7'd0;
        for (int i = 0; i < WINDOWS; i++) begin
            if (valid0[i] && !tried0[i] && length0[i] > best) begin
                widest_found = 1'b1;
                widest       = 2'(i);
                best         = length0[i];
            end
            if (valid0[i] && !tried0[i] && 2'(i) != pick0 && length0[i] > next_best) begin
                next_widest_found = 1'b1;
                next_widest       = 2'(i);
                next_best         = length0[i];
            end
        end
    end

    // dqs90 window nearest the chosen dqs0 code, since both strobes have the same path
    logic       nearest_found;
    logic [1:0] nearest;

    always_comb begin
        logic [6:0] best;
        nearest_found = 1'b0;
        nearest       = 2'd0;
        best          = 7'h7f;
        for (int i = 0; i < WINDOWS; i++) begin
            if (valid90[i] && !tried90[i] && 7'(distance[i]) < best) begin
                nearest_found = 1'b1;
                nearest       = 2'(i);
                best          = 7'(distance[i]);
            end
        end
    end

    // the run that ends at this code, and where it goes in the list
    logic       passing;
    logic       close_run;
    logic [5:0] closed_start;
    logic [6:0] closed_length;
    logic [5:0] closed_centre;
    logic       insert;
    logic [1:0] slot;

    assign passing       = (state == TRAIN_VERIFY) ? errors_a == 8'd0 : (errors_a == 8'd0 && errors_b == 8'd0);
    assign close_run     = (!passing && run_open) || (passing && code == 6'd63);
    assign closed_start  = (passing && !run_open) ? code : run_start;
    assign closed_length = passing ? (run_open ? run_length + 7'd1 : 7'd1) : run_length;
    assign closed_centre = centre(closed_start, closed_length);

    always_comb begin
        logic [WINDOWS-1:0]      valid;
        logic [WINDOWS-1:0][6:0] length;
        logic                    free_found;
        logic [6:0]              narrowest;
        valid      = (state == TRAIN_SWEEP0) ? valid0 : valid90;
        length     = (state == TRAIN_SWEEP0) ? length0 : length90;
        free_found = 1'b0;
        slot       = 2'd0;
        narrowest  = 7'h7f;
        for (int i = WINDOWS - 1; i >= 0; i--) begin
            if (!valid[i]) begin
                free_found = 1'b1;
                slot       = 2'(i);
            end
        end
        if (!free_found) begin
            for (int i = 0; i < WINDOWS; i++) begin
                if (length[i] < narrowest) begin
                    narrowest = length[i];
                    slot      = 2'(i);
                end
            end
        end
        insert = close_run && closed_length >= 7'(minimum_width) && (free_found || closed_length > narrowest);
    end

    logic sweeping;
    logic evaluate;

    assign sweeping = state == TRAIN_SWEEP0 || state == TRAIN_SWEEP90;

    // The sampler checkers keep their alignment while a run of passing codes is open, so a code that moves a sampler
    // onto the next bit fails. A self-aligning check fails only inside the crossing spread, which one strobe step can
    // pass over, and two eyes then merge into one window. A word dropped by the receive FIFO breaks the alignment, so
    // the code is measured again after the checkers have realigned.
    logic realign;

    assign hold_alignment = sweeping && run_open && !realign;
    // a code fails on its first error, so only passing codes take the whole count; the check of the four samplers
    // in order counts four times as many words, more than one PRBS7 period
    logic [7:0] words_needed;

    assign words_needed = (state == TRAIN_VERIFY) ? {count_words, 2'b00} : {2'b00, count_words};
    assign evaluate     = counting && words != 8'd0
                       && (words >= words_needed || errors_a != 8'd0 || errors_b != 8'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= TRAIN_HALT;
            busy        <= 1'b0;
            finished    <= 1'b0;
            failed      <= 1'b0;
            fail_cause  <= CAUSE_NONE;
            fail_state  <= TRAIN_HALT;
            dqs0        <= 6'd0;
            dqs90       <= 6'd0;
            width0      <= 7'd0;
            width90     <= 7'd0;
            valid0      <= '0;
            valid90     <= '0;
            length0     <= '0;
            length90    <= '0;
            centres0    <= '0;
            centres90   <= '0;
            tried0      <= '0;
            tried90     <= '0;
            pick0       <= 2'd0;
            pick90      <= 2'd0;
            pick_step   <= 1'b0;
            chosen0     <= 6'd0;
            distance    <= '0;
            counting    <= 1'b0;
            sweep_end   <= 1'b0;
            settle_left <= 4'd0;
            words       <= 8'd0;
            step_clocks <= 8'd0;
            code        <= 6'd0;
            errors_a    <= 8'd0;
            errors_b    <= 8'd0;
            run_open    <= 1'b0;
            run_start   <= 6'd0;
            run_length  <= 7'd0;
            realign     <= 1'b0;
        end else begin
            finished    <= 1'b0;
            failed      <= 1'b0;
            step_clocks <= (step_clocks != 8'hff) ? step_clocks + 8'd1 : step_clocks;

            // every start clears the window state of both strobes, so that a retraining picks exactly what a
            // training from reset picks
            if (start && !busy) begin
                state       <= TRAIN_SWEEP0;
                busy        <= 1'b1;
                fail_cause  <= CAUSE_NONE;
                fail_state  <= TRAIN_HALT;
                width0      <= 7'd0;
                width90     <= 7'd0;
                valid0      <= '0;
                valid90     <= '0;
                length0     <= '0;
                length90    <= '0;
                centres0    <= '0;
                centres90   <= '0;
                tried0      <= '0;
                tried90     <= '0;
                pick0       <= 2'd0;
                pick90      <= 2'd0;
                pick_step   <= 1'b0;
                chosen0     <= 6'd0;
                distance    <= '0;
                code        <= 6'd0;
                dqs0        <= 6'd0;
                dqs90       <= park90;
                words       <= 8'd0;
                errors_a    <= 8'd0;
                errors_b    <= 8'd0;
                run_open    <= 1'b0;
                run_start   <= 6'd0;
                run_length  <= 7'd0;
                realign     <= 1'b0;
                sweep_end   <= 1'b0;
                counting    <= 1'b0;
                settle_left <= settle_clocks;
                step_clocks <= 8'd0;
            end else if (busy && step_clocks >= timeout_limit) begin
                state      <= TRAIN_FAIL;
                busy       <= 1'b0;
                failed     <= 1'b1;
                fail_cause <= CAUSE_TIMEOUT;
                fail_state <= state;
            end else if (sweep_end) begin
                sweep_end   <= 1'b0;
                step_clocks <= 8'd0;
                if (state == TRAIN_SWEEP0) begin
                    if (!widest_found) begin
                        state      <= TRAIN_FAIL;
                        busy       <= 1'b0;
                        failed     <= 1'b1;
                        fail_cause <= CAUSE_NO_WINDOW0;
                        fail_state <= state;
                    end else begin
                        state       <= TRAIN_SWEEP90;
                        pick0       <= widest;
                        chosen0     <= centres0[widest];
                        dqs0        <= centres0[widest];
                        code        <= 6'd0;
                        dqs90       <= 6'd0;
                        run_open    <= 1'b0;
                        counting    <= 1'b0;
                        settle_left <= settle_clocks;
                    end
                end else if (valid90 == '0) begin
                    state      <= TRAIN_FAIL;
                    busy       <= 1'b0;
                    failed     <= 1'b1;
                    fail_cause <= CAUSE_NO_WINDOW90;
                    fail_state <= state;
                end else begin
                    state     <= TRAIN_PICK;
                    pick_step <= 1'b0;
                end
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
                                    run_length <= closed_length;
                                end
                                if (close_run) begin
                                    run_open <= 1'b0;
                                end
                                if (insert && state == TRAIN_SWEEP0) begin
                                    valid0[slot]   <= 1'b1;
                                    length0[slot]  <= closed_length;
                                    centres0[slot] <= closed_centre;
                                end
                                if (insert && state == TRAIN_SWEEP90) begin
                                    valid90[slot]   <= 1'b1;
                                    length90[slot]  <= closed_length;
                                    centres90[slot] <= closed_centre;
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
                                width0   <= length0[pick0];
                                width90  <= length90[pick90];
                            end else begin
                                state           <= TRAIN_PICK;
                                pick_step       <= 1'b1;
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

                    // try the dqs0 windows widest first, and for each the dqs90 windows nearest first, until the
                    // four samplers' bits pass in order
                    TRAIN_PICK: begin
                        step_clocks <= 8'd0;
                        if (!pick_step) begin
                            pick_step <= 1'b1;
                            for (int i = 0; i < WINDOWS; i++) begin
                                distance[i] <= (centres90[i] > chosen0) ? centres90[i] - chosen0
                                                                        : chosen0 - centres90[i];
                            end
                        end else if (nearest_found) begin
                            state       <= TRAIN_VERIFY;
                            pick90      <= nearest;
                            dqs0        <= chosen0;
                            dqs90       <= centres90[nearest];
                            counting    <= 1'b0;
                            settle_left <= settle_clocks;
                        end else if (next_widest_found) begin
                            tried0[pick0] <= 1'b1;
                            tried90       <= '0;
                            pick0         <= next_widest;
                            chosen0       <= centres0[next_widest];
                            pick_step     <= 1'b0;
                        end else begin
                            state      <= TRAIN_FAIL;
                            busy       <= 1'b0;
                            failed     <= 1'b1;
                            fail_cause <= CAUSE_NO_ORDER;
                            fail_state <= state;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
