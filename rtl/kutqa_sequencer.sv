module kutqa_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clk250,
    input  logic       rst250_n,
    input  logic       start,
    input  logic [7:0] timeout_limit,
    input  logic       det_q,
    output logic       busy,
    output logic       finished,
    output logic       failed,
    output logic [3:0] fail_cause,
    output logic [3:0] state,
    output logic [3:0] fail_state,
    output logic [4:0] dcc_a,
    output logic [4:0] dcc_b,
    output logic       dcc_search,
    output logic [4:0] skew0,
    output logic [4:0] skew90,
    output logic [5:0] search_a,
    output logic [5:0] search_b,
    output logic       inverted,
    output logic [1:0] ec_sel,
    output logic       ec_inv,
    output logic       ec_rstb,
    output logic       di_mode,
    output logic       di_swap,
    output logic       di_win,
    output logic       di_rst,
    output logic       dc_clk,
    output logic [9:0] clocks
);

    import kutqa_pkg::*;

    localparam logic [1:0] STEP_APPLY     = 2'd0;
    localparam logic [1:0] STEP_RESET     = 2'd1;
    localparam logic [1:0] STEP_INTEGRATE = 2'd2;
    localparam logic [1:0] STEP_LATCH     = 2'd3;

    localparam logic [1:0] SELECT_CK0  = 2'b00;
    localparam logic [1:0] SELECT_CK90 = 2'b01;
    localparam logic [1:0] SELECT_SKEW = 2'b10;

    localparam logic [3:0] STARTUP_CLOCKS = 4'd15;
    localparam logic [3:0] DIVIDER_RELEASE = 4'd8;
    localparam logic [1:0] SETTLE_CLOCKS = 2'd2;
    localparam logic [1:0] WALK_STEPS = 2'd2;

    logic [3:0] state_next;
    logic [1:0] step, step_next;
    logic [1:0] settle, settle_next;
    logic       pair, pair_next;
    logic       first, first_next;
    logic       down, down_next;
    logic [1:0] walk_steps, walk_steps_next;
    logic       inverted_next;
    logic [4:0] code0, code0_next;
    logic [4:0] code90, code90_next;
    logic [5:0] code_skew, code_skew_next;
    logic [5:0] mask, mask_next;
    logic [5:0] search_a_next, search_b_next;
    logic [7:0] state_clocks, state_clocks_next;
    logic [3:0] fail_cause_next;
    logic [3:0] fail_state_next;
    logic       finished_next, failed_next;
    logic [9:0] clocks_next;

    function automatic logic deciding_state(input logic [3:0] value);
        return value >= SEQ_PHASE && value <= SEQ_CHECK_B;
    endfunction

    function automatic logic busy_state(input logic [3:0] value);
        return value >= SEQ_STARTUP && value <= SEQ_APPLY;
    endfunction

    function automatic logic search_state(input logic [3:0] value);
        return value >= SEQ_DUTY0 && value <= SEQ_CHECK_B;
    endfunction

    logic       deciding;
    logic       latch_end;
    logic       latch_word;
    logic       raise;
    logic       last_bit;
    logic [5:0] sar_result;
    logic [4:0] duty_result;
    logic [3:0] startup_clocks;
    logic       check_rail;

    assign deciding       = deciding_state(state) && settle == 2'd0;
    assign latch_end      = deciding && step == STEP_LATCH;
    assign last_bit       = mask == 6'd1;
    assign duty_result    = sar_result[4:0];
    assign startup_clocks = state_clocks[3:0];

    // the code on trial is the last one of its loop in the direction of the decision against the bracket
    always_comb begin
        case (state)
            SEQ_CHECK0:  check_rail = raise ? code0 == 5'd30 : code0 == 5'd0;
            SEQ_CHECK90: check_rail = raise ? code90 == 5'd30 : code90 == 5'd0;
            default:     check_rail = raise ? code_skew == 6'd62 : code_skew == 6'd1;
        endcase
    end

    // det_q is taken at the edge that ends the latch step, one input period after dc_clk rose. Search B has its
    // integrator sides exchanged, so its decision is inverted.
    assign raise = (state == SEQ_SKEW_B || state == SEQ_CHECK_B) ? ~det_q : det_q;

    // successive approximation: keep or clear the bit on trial, then try the next one down
    always_comb begin
        logic [5:0] current;
        case (state)
            SEQ_DUTY0:  current = {1'b0, code0};
            SEQ_DUTY90: current = {1'b0, code90};
            default:    current = code_skew;
        endcase
        sar_result = (raise ? current : current & ~mask) | (mask >> 1);
    end

    always_comb begin
        state_next      = state;
        step_next       = deciding ? step + 2'd1 : STEP_APPLY;
        settle_next     = (settle != 2'd0) ? settle - 2'd1 : 2'd0;
        pair_next       = pair;
        first_next      = first;
        down_next       = down;
        walk_steps_next = walk_steps;
        inverted_next   = inverted;
        code0_next      = code0;
        code90_next     = code90;
        code_skew_next  = code_skew;
        mask_next       = mask;
        search_a_next   = search_a;
        search_b_next   = search_b;
        fail_cause_next = fail_cause;
        fail_state_next = fail_state;
        finished_next   = 1'b0;
        failed_next     = 1'b0;
        clocks_next     = (busy_state(state) && clocks != 10'h3ff) ? clocks + 10'd1 : clocks;

        if (start && !busy_state(state)) begin
            state_next      = SEQ_STARTUP;
            step_next       = STEP_APPLY;
            settle_next     = 2'd0;
            pair_next       = 1'b0;
            inverted_next   = 1'b0;
            code0_next      = 5'd16;
            code90_next     = 5'd16;
            code_skew_next  = 6'd32;
            mask_next       = 6'd16;
            search_a_next   = 6'd32;
            search_b_next   = 6'd32;
            fail_cause_next = CAUSE_NONE;
            fail_state_next = SEQ_HALT;
            clocks_next     = 10'd1;
        end else if (busy_state(state) && state_clocks >= timeout_limit) begin
            state_next      = SEQ_FAIL;
            failed_next     = 1'b1;
            fail_cause_next = CAUSE_TIMEOUT;
            fail_state_next = state;
        end else begin
            case (state)
                SEQ_STARTUP: begin
                    if (startup_clocks == STARTUP_CLOCKS) begin
                        state_next = SEQ_PHASE;
                        pair_next  = 1'b0;
                    end
                end

                // the XOR's duty is a quarter or three quarters of a period whatever the skew, so the two
                // inversions must give opposite decisions; equal ones mean the detector does not respond, and
                // the pair is repeated until the state's time-out
                SEQ_PHASE: begin
                    if (latch_end) begin
                        if (!pair) begin
                            first_next = det_q;
                            pair_next  = 1'b1;
                        end else if (det_q != first) begin
                            inverted_next = ~first;
                            state_next    = SEQ_DUTY0;
                            settle_next   = SETTLE_CLOCKS;
                            mask_next     = 6'd16;
                        end else begin
                            pair_next = 1'b0;
                        end
                    end
                end

                SEQ_DUTY0: begin
                    if (latch_end) begin
                        code0_next = duty_result;
                        mask_next  = mask >> 1;
                        if (last_bit) begin
                            pair_next = 1'b0;
                            if (duty_result == 5'd31) begin
                                state_next      = SEQ_FAIL;
                                failed_next     = 1'b1;
                                fail_cause_next = CAUSE_DUTY0_HIGH;
                                fail_state_next = state;
                            end else begin
                                state_next = SEQ_CHECK0;
                            end
                        end
                    end
                end

                SEQ_DUTY90: begin
                    if (latch_end) begin
                        code90_next = duty_result;
                        mask_next   = mask >> 1;
                        if (last_bit) begin
                            pair_next = 1'b0;
                            if (duty_result == 5'd31) begin
                                state_next      = SEQ_FAIL;
                                failed_next     = 1'b1;
                                fail_cause_next = CAUSE_DUTY90_HIGH;
                                fail_state_next = state;
                            end else begin
                                state_next = SEQ_CHECK90;
                            end
                        end
                    end
                end

                SEQ_SKEW_A, SEQ_SKEW_B: begin
                    if (latch_end) begin
                        code_skew_next = sar_result;
                        mask_next      = mask >> 1;
                        if (last_bit) begin
                            pair_next = 1'b0;
                            if (sar_result == 6'd63 || sar_result == 6'd0) begin
                                state_next      = SEQ_FAIL;
                                failed_next     = 1'b1;
                                fail_cause_next = (sar_result == 6'd0) ? CAUSE_SKEW_LOW : CAUSE_SKEW_HIGH;
                                fail_state_next = state;
                            end else begin
                                state_next = (state == SEQ_SKEW_A) ? SEQ_CHECK_A : SEQ_CHECK_B;
                            end
                        end
                    end
                end

                // bracket: the final code must raise and its upper neighbour must lower
                // A code at the balance can decide either way from one frame to the next, so a decision against
                // the bracket moves it one code that way, at most WALK_STEPS times; one move more, or one past a
                // rail, fails with the check's cause.
                SEQ_CHECK0, SEQ_CHECK90, SEQ_CHECK_A, SEQ_CHECK_B: begin
                    if (latch_end) begin
                        if (!pair && raise && !down) begin
                            pair_next = 1'b1;
                        end else if ((!pair && raise) || (pair && !raise)) begin
                            pair_next = 1'b0;
                            case (state)
                                SEQ_CHECK0: begin
                                    state_next  = SEQ_DUTY90;
                                    settle_next = SETTLE_CLOCKS;
                                    mask_next   = 6'd16;
                                end
                                SEQ_CHECK90: begin
                                    state_next  = SEQ_SKEW_A;
                                    settle_next = SETTLE_CLOCKS;
                                    mask_next   = 6'd32;
                                end
                                SEQ_CHECK_A: begin
                                    state_next     = SEQ_SKEW_B;
                                    search_a_next  = code_skew;
                                    code_skew_next = 6'd32;
                                    mask_next      = 6'd32;
                                end
                                default: begin
                                    state_next    = SEQ_APPLY;
                                    search_b_next = code_skew;
                                end
                            endcase
                        end else if (check_rail || walk_steps == WALK_STEPS) begin
                            state_next      = SEQ_FAIL;
                            failed_next     = 1'b1;
                            fail_state_next = state;
                            case (state)
                                SEQ_CHECK0:  fail_cause_next = !check_rail ? CAUSE_DUTY0_BRACKET
                                                             : raise ? CAUSE_DUTY0_HIGH : CAUSE_DUTY0_LOW;
                                SEQ_CHECK90: fail_cause_next = !check_rail ? CAUSE_DUTY90_BRACKET
                                                             : raise ? CAUSE_DUTY90_HIGH : CAUSE_DUTY90_LOW;
                                SEQ_CHECK_A: fail_cause_next = !check_rail ? CAUSE_SKEW_A_BRACKET
                                                             : raise ? CAUSE_SKEW_HIGH : CAUSE_SKEW_LOW;
                                default:     fail_cause_next = !check_rail ? CAUSE_SKEW_B_BRACKET
                                                             : raise ? CAUSE_SKEW_HIGH : CAUSE_SKEW_LOW;
                            endcase
                        end else begin
                            // move down with the final code as the new upper neighbour, or up with the neighbour
                            // as the new final code
                            walk_steps_next = walk_steps + 2'd1;
                            down_next       = !raise;
                            case (state)
                                SEQ_CHECK0:  code0_next     = raise ? code0 + 5'd1 : code0 - 5'd1;
                                SEQ_CHECK90: code90_next    = raise ? code90 + 5'd1 : code90 - 5'd1;
                                default:     code_skew_next = raise ? code_skew + 6'd1 : code_skew - 6'd1;
                            endcase
                        end
                    end
                end

                // Each search ends on the lower code of its bracket, so the skew mean is rounded up. The duty loops
                // decided with the search unit lengthening the high time by half a step, so the upper code of each
                // bracket lies within half a step of the target once the unit is off.
                SEQ_APPLY: begin
                    code0_next     = code0 + 5'd1;
                    code90_next    = code90 + 5'd1;
                    code_skew_next = 6'((7'(search_a) + 7'(search_b) + 7'd1) >> 1);
                    state_next     = SEQ_DONE;
                    finished_next  = 1'b1;
                end

                default: ;
            endcase
        end

        if (state_next != state) begin
            down_next       = 1'b0;
            walk_steps_next = 2'd0;
        end

        state_clocks_next = (state_next != state || (start && !busy_state(state))) ? 8'd0
                          : (state_clocks != 8'hff) ? state_clocks + 8'd1 : state_clocks;
    end

    // registered outputs, computed from the next state so that they line up with it
    logic       deciding_next;
    logic [5:0] trial_skew;

    assign deciding_next = deciding_state(state_next) && settle_next == 2'd0;
    assign trial_skew    = ((state_next == SEQ_CHECK_A || state_next == SEQ_CHECK_B) && pair_next)
                         ? code_skew_next + 6'd1 : code_skew_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SEQ_HALT;
            step         <= STEP_APPLY;
            settle       <= 2'd0;
            pair         <= 1'b0;
            first        <= 1'b0;
            down         <= 1'b0;
            walk_steps   <= 2'd0;
            inverted     <= 1'b0;
            code0        <= 5'd16;
            code90       <= 5'd16;
            code_skew    <= 6'd32;
            mask         <= 6'd0;
            search_a     <= 6'd32;
            search_b     <= 6'd32;
            state_clocks <= 8'd0;
            fail_cause   <= CAUSE_NONE;
            fail_state   <= SEQ_HALT;
            finished     <= 1'b0;
            failed       <= 1'b0;
            clocks       <= 10'd0;
            busy         <= 1'b0;
            dcc_a        <= 5'd16;
            dcc_b        <= 5'd16;
            dcc_search   <= 1'b0;
            skew0        <= 5'd16;
            skew90       <= 5'd16;
            ec_sel       <= SELECT_SKEW;
            ec_inv       <= 1'b0;
            ec_rstb      <= 1'b0;
            di_mode      <= 1'b0;
            di_swap      <= 1'b0;
            di_win       <= 1'b0;
            di_rst       <= 1'b1;
            latch_word   <= 1'b0;
        end else begin
            state        <= state_next;
            step         <= step_next;
            settle       <= settle_next;
            pair         <= pair_next;
            first        <= first_next;
            down         <= down_next;
            walk_steps   <= walk_steps_next;
            inverted     <= inverted_next;
            code0        <= code0_next;
            code90       <= code90_next;
            code_skew    <= code_skew_next;
            mask         <= mask_next;
            search_a     <= search_a_next;
            search_b     <= search_b_next;
            state_clocks <= state_clocks_next;
            fail_cause   <= fail_cause_next;
            fail_state   <= fail_state_next;
            finished     <= finished_next;
            failed       <= failed_next;
            clocks       <= clocks_next;
            busy         <= busy_state(state_next);

            dcc_a  <= (state_next == SEQ_CHECK0 && pair_next) ? code0_next + 5'd1 : code0_next;
            dcc_b  <= (state_next == SEQ_CHECK90 && pair_next) ? code90_next + 5'd1 : code90_next;
            dcc_search <= search_state(state_next);

            // line codes from d = u - 32: line90 = floor((32 + d) / 2), line0 = line90 - d
            skew90 <= trial_skew[5:1];
            skew0  <= 5'(7'd32 - ((7'(trial_skew) + 7'd1) >> 1));

            case (state_next)
                SEQ_DUTY0, SEQ_CHECK0:   ec_sel <= SELECT_CK0;
                SEQ_DUTY90, SEQ_CHECK90: ec_sel <= SELECT_CK90;
                default:                 ec_sel <= SELECT_SKEW;
            endcase
            ec_inv  <= (state_next == SEQ_PHASE) ? pair_next : inverted_next;
            ec_rstb <= deciding_state(state_next)
                    || (state_next == SEQ_STARTUP && state_clocks_next[3:0] >= DIVIDER_RELEASE);
            di_mode <= state_next >= SEQ_SKEW_A && state_next <= SEQ_CHECK_B;
            di_swap <= state_next == SEQ_SKEW_B || state_next == SEQ_CHECK_B;
            // the codes reach the correctors a word clock after these controls, in the reset step
            di_rst     <= !(deciding_next && step_next >= STEP_INTEGRATE);
            di_win     <= deciding_next && step_next == STEP_INTEGRATE;
            latch_word <= deciding_next && step_next == STEP_LATCH;
        end
    end

    // comparator clock
    logic latch_seen;

    // dc_clk rises at the clk250 fall three quarters into the latch word, three input periods after the window
    // request ends and one before det_q is taken, and falls half a word later, because the window closes up to a
    // period after the request and its last pulse then runs out for up to three quarters of a period plus 0.4 ns.
    always_ff @(negedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            latch_seen <= 1'b0;
            dc_clk     <= 1'b0;
        end else begin
            // half a clk250 period from clk125, which is clk250 divided by two in the same chain
            latch_seen <= latch_word;
            dc_clk     <= latch_word && latch_seen;
        end
    end

endmodule
