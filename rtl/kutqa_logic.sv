module kutqa_logic (
    input  logic        clk125,
    input  logic        clk250,
    input  logic        rxclk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    input  logic        det_q,
    input  logic [7:0]  rx_word,
    output logic [7:0]  tx_word,
    output logic [4:0]  dcc_a,
    output logic [4:0]  dcc_b,
    output logic        dcc_en,
    output logic        dcc_search,
    output logic [4:0]  skew0,
    output logic [4:0]  skew90,
    output logic [5:0]  dqs0_delay,
    output logic [5:0]  dqs90_delay,
    output logic [1:0]  ec_sel,
    output logic        ec_inv,
    output logic        ec_rstb,
    output logic        di_mode,
    output logic        di_half,
    output logic        di_swap,
    output logic        di_win,
    output logic        di_rst,
    output logic        dc_clk,
    output logic        done,
    output logic        fail,
    output logic        trained,
    output logic [3:0]  fail_cause
);

    // resets
    logic rst125_n, rst250_n, rstrx_n;

    kutqa_reset_sync reset125 (.clk(clk125), .rst_n(rst_n), .rst_n_sync(rst125_n));
    kutqa_reset_sync reset250 (.clk(clk250), .rst_n(rst_n), .rst_n_sync(rst250_n));
    kutqa_reset_sync resetrx  (.clk(rxclk),  .rst_n(rst_n), .rst_n_sync(rstrx_n));

    // register block
    logic        start, train, full_rate, idle, train_enable, prbs_enable;
    logic [7:0]  timeout_correction, timeout_training;
    logic [3:0]  settle_clocks, minimum_width;
    logic [5:0]  count_words;
    logic [15:0] pattern;
    logic [4:0]  set_dcc0, set_dcc90, set_skew0, set_skew90;
    logic [5:0]  set_dqs0, set_dqs90;
    logic        status_corrected, status_done, status_fail, status_trained;
    logic [3:0]  status_cause;

    // correction
    logic       correction_busy, correction_finished, correction_failed, inverted;
    logic [3:0] correction_cause, correction_state, correction_fail_state;
    logic [4:0] search_dcc_a, search_dcc_b, search_skew0, search_skew90;
    logic       search_unit;
    logic [5:0] search_a, search_b;
    logic [9:0] correction_clocks;

    // A start or a train request is taken only while nothing runs or finishes, and one that arrives on the word
    // clock that finishes a correction or a training is dropped like one that arrives while busy. Taking it there
    // would run correction and training together and leave one set with the flags of two runs; the status busy
    // bit covers that clock, so a host that waits for busy to fall never loses a start.
    logic training_busy, training_finished, training_failed;
    logic finishing, quiet;
    logic start_accepted;

    assign finishing      = correction_finished || correction_failed || training_finished || training_failed;
    assign quiet          = !correction_busy && !training_busy && !finishing;
    assign start_accepted = start && quiet;

    kutqa_sequencer sequencer (
        .clk(clk125), .rst_n(rst125_n), .clk250(clk250), .rst250_n(rst250_n), .start(start_accepted),
        .timeout_limit(timeout_correction), .det_q(det_q),
        .busy(correction_busy), .finished(correction_finished), .failed(correction_failed),
        .fail_cause(correction_cause), .state(correction_state), .fail_state(correction_fail_state),
        .dcc_a(search_dcc_a), .dcc_b(search_dcc_b), .dcc_search(search_unit), .skew0(search_skew0),
        .skew90(search_skew90), .search_a(search_a), .search_b(search_b), .inverted(inverted),
        .ec_sel(ec_sel), .ec_inv(ec_inv), .ec_rstb(ec_rstb), .di_mode(di_mode), .di_swap(di_swap),
        .di_win(di_win), .di_rst(di_rst), .dc_clk(dc_clk), .clocks(correction_clocks)
    );

    // receive path and checkers
    logic [15:0] received;
    logic        received_valid;
    logic        dropped;
    logic        hold_alignment;
    logic [2:0]  sampler_errors [4];
    logic [3:0]  sampler_checked;
    logic [4:0]  errors_all;
    logic        checked_all;

    kutqa_rx_fifo receive (
        .rxclk(rxclk), .rstrx_n(rstrx_n), .rx_word(rx_word), .clk125(clk125), .rst125_n(rst125_n),
        .word(received), .valid(received_valid), .dropped(dropped)
    );

    // every fourth bit of PRBS7 is again PRBS7, so each sampler has a checker of its own
    for (genvar k = 0; k < 4; k++) begin : sampler_check
        kutqa_prbs7_checker #(.WIDTH(4)) check (
            .clk(clk125), .rst_n(rst125_n),
            .bits({received[k + 12], received[k + 8], received[k + 4], received[k]}),
            .valid(received_valid), .hold(hold_alignment), .errors(sampler_errors[k]), .checked(sampler_checked[k])
        );
    end

    kutqa_prbs7_checker #(.WIDTH(16)) interleaved_check (
        .clk(clk125), .rst_n(rst125_n), .bits(received), .valid(received_valid), .hold(1'b0),
        .errors(errors_all), .checked(checked_all)
    );

    // strobe training
    logic [3:0] training_cause;
    logic [2:0] training_state, training_fail_state;
    logic [5:0] training_dqs0, training_dqs90;
    logic [6:0] width0, width90;
    logic [6:0] pitch0, pitch90, full_pitch0, full_pitch90;
    logic       pitch_found, full_pitch_valid;
    logic [5:0] full_dqs0, full_dqs90;
    logic       training_start;
    logic       train_accepted;

    assign train_accepted = train && status_corrected && quiet;
    assign training_start = (correction_finished && train_enable) || train_accepted;

    kutqa_trainer trainer (
        .clk(clk125), .rst_n(rst125_n), .start(training_start), .half_rate(!full_rate),
        .timeout_limit(timeout_training), .settle_clocks(settle_clocks), .count_words(count_words),
        .minimum_width(minimum_width), .park90(set_dqs90), .full_pitch0(full_pitch0),
        .full_pitch90(full_pitch90), .full_pitch_valid(full_pitch_valid), .full_dqs0(full_dqs0),
        .full_dqs90(full_dqs90), .checked(checked_all),
        .errors0(sampler_errors[0]), .errors1(sampler_errors[1]), .errors2(sampler_errors[2]),
        .errors3(sampler_errors[3]), .errors_all(errors_all), .dropped(dropped),
        .busy(training_busy), .finished(training_finished), .failed(training_failed),
        .fail_cause(training_cause), .state(training_state), .fail_state(training_fail_state),
        .dqs0(training_dqs0), .dqs90(training_dqs90), .width0(width0), .width90(width90), .pitch0(pitch0),
        .pitch90(pitch90), .pitch_found(pitch_found), .hold_alignment(hold_alignment)
    );

    logic idle_active;

    assign idle_active = idle && quiet;

    kutqa_registers registers (
        .clk(clk125), .rst_n(rst125_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .reg_rdata(reg_rdata), .start(start), .train(train), .full_rate(full_rate), .idle(idle),
        .train_enable(train_enable), .prbs_enable(prbs_enable), .timeout_correction(timeout_correction),
        .timeout_training(timeout_training), .settle_clocks(settle_clocks), .count_words(count_words),
        .minimum_width(minimum_width), .pattern(pattern),
        .start_taken(start_accepted), .train_taken(train_accepted), .busy(!quiet),
        .correction_busy(correction_busy), .correction_finished(correction_finished),
        .correction_failed(correction_failed), .correction_cause(correction_cause),
        .correction_state(correction_state), .correction_fail_state(correction_fail_state),
        .found_dcc0(search_dcc_a), .found_dcc90(search_dcc_b), .found_skew0(search_skew0),
        .found_skew90(search_skew90), .search_a(search_a), .search_b(search_b), .inverted(inverted),
        .correction_clocks(correction_clocks), .training_busy(training_busy),
        .training_finished(training_finished), .training_failed(training_failed),
        .training_cause(training_cause), .training_state(training_state),
        .training_fail_state(training_fail_state), .found_dqs0(training_dqs0), .found_dqs90(training_dqs90),
        .width0(width0), .width90(width90), .pitch0(pitch0), .pitch90(pitch90), .pitch_found(pitch_found),
        .idle_active(idle_active), .checked(checked_all),
        .errors0(sampler_errors[0]), .errors1(sampler_errors[1]), .errors2(sampler_errors[2]),
        .errors3(sampler_errors[3]), .errors_all(errors_all), .dropped(dropped),
        .dcc0(set_dcc0), .dcc90(set_dcc90), .skew0(set_skew0), .skew90(set_skew90), .dqs0(set_dqs0),
        .dqs90(set_dqs90), .full_pitch0(full_pitch0), .full_pitch90(full_pitch90),
        .full_pitch_valid(full_pitch_valid), .full_dqs0(full_dqs0), .full_dqs90(full_dqs90),
        .corrected(status_corrected), .done(status_done), .fail(status_fail), .fail_cause(status_cause),
        .trained(status_trained)
    );

    // transmit
    logic [15:0] prbs_word;
    logic [15:0] transmit_word;

    kutqa_prbs7_generator generator (.clk(clk125), .rst_n(rst125_n), .word(prbs_word));

    assign transmit_word = (prbs_enable || training_busy) ? prbs_word : pattern;

    kutqa_gearbox gearbox (
        .clk125(clk125), .rst125_n(rst125_n), .clk250(clk250), .rst250_n(rst250_n),
        .word(transmit_word), .tx_word(tx_word)
    );

    // code outputs, from the search while it runs and from the stored set otherwise; the cycle that ends a search
    // still takes its result, because the set is written on that edge
    logic searching, training;

    assign searching = correction_busy || correction_finished;
    assign training  = training_busy || training_finished;

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            dcc_a       <= 5'd16;
            dcc_b       <= 5'd16;
            skew0       <= 5'd16;
            skew90      <= 5'd16;
            dqs0_delay  <= 6'd0;
            dqs90_delay <= 6'd0;
            dcc_en      <= 1'b0;
            dcc_search  <= 1'b0;
            di_half     <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            trained     <= 1'b0;
            fail_cause  <= 4'd0;
        end else begin
            dcc_a       <= searching ? search_dcc_a  : set_dcc0;
            dcc_b       <= searching ? search_dcc_b  : set_dcc90;
            skew0       <= searching ? search_skew0  : set_skew0;
            skew90      <= searching ? search_skew90 : set_skew90;
            dqs0_delay  <= training  ? training_dqs0  : set_dqs0;
            dqs90_delay <= training  ? training_dqs90 : set_dqs90;
            dcc_en      <= !idle_active;
            dcc_search  <= search_unit;
            di_half     <= !full_rate;
            done        <= status_done;
            fail        <= status_fail;
            trained     <= status_trained;
            fail_cause  <= status_cause;
        end
    end

endmodule
