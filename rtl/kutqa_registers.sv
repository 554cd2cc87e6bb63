module kutqa_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic        start,
    output logic        train,
    output logic        full_rate,
    output logic        idle,
    output logic        train_enable,
    output logic        prbs_enable,
    output logic [7:0]  timeout_correction,
    output logic [7:0]  timeout_training,
    output logic [3:0]  settle_clocks,
    output logic [5:0]  count_words,
    output logic [3:0]  minimum_width,
    output logic [15:0] pattern,

    input  logic        start_taken,
    input  logic        train_taken,
    input  logic        busy,
    input  logic        correction_busy,
    input  logic        correction_finished,
    input  logic        correction_failed,
    input  logic [3:0]  correction_cause,
    input  logic [3:0]  correction_state,
    input  logic [3:0]  correction_fail_state,
    input  logic [4:0]  found_dcc0,
    input  logic [4:0]  found_dcc90,
    input  logic [4:0]  found_skew0,
    input  logic [4:0]  found_skew90,
    input  logic [5:0]  search_a,
    input  logic [5:0]  search_b,
    input  logic        inverted,
    input  logic [9:0]  correction_clocks,
    input  logic        training_busy,
    input  logic        training_finished,
    input  logic        training_failed,
    input  logic [3:0]  training_cause,
    input  logic [2:0]  training_state,
    input  logic [2:0]  training_fail_state,
    input  logic [5:0]  found_dqs0,
    input  logic [5:0]  found_dqs90,
    input  logic [6:0]  width0,
    input  logic [6:0]  width90,
    input  logic [6:0]  pitch0,
    input  logic [6:0]  pitch90,
    input  logic        pitch_found,
    input  logic        idle_active,
    input  logic        checked,
    input  logic [2:0]  errors0,
    input  logic [2:0]  errors1,
    input  logic [2:0]  errors2,
    input  logic [2:0]  errors3,
    input  logic [4:0]  errors_all,
    input  logic        dropped,

    output logic [4:0]  dcc0,
    output logic [4:0]  dcc90,
    output logic [4:0]  skew0,
    output logic [4:0]  skew90,
    output logic [5:0]  dqs0,
    output logic [5:0]  dqs90,
    output logic [6:0]  full_pitch0,
    output logic [6:0]  full_pitch90,
    output logic        full_pitch_valid,
    output logic [5:0]  full_dqs0,
    output logic [5:0]  full_dqs90,
    output logic        corrected,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_cause,
    output logic        trained
);

    localparam logic [4:0] ADDRESS_CONTROL    = 5'h00;
    localparam logic [4:0] ADDRESS_TIMEOUT    = 5'h01;
    localparam logic [4:0] ADDRESS_TRAINING   = 5'h02;
    localparam logic [4:0] ADDRESS_PATTERN    = 5'h03;
    localparam logic [4:0] ADDRESS_STATUS     = 5'h04;
    localparam logic [4:0] ADDRESS_STATE      = 5'h05;
    localparam logic [4:0] ADDRESS_RESULT     = 5'h06;
    localparam logic [4:0] ADDRESS_CLOCKS     = 5'h07;
    localparam logic [4:0] ADDRESS_ERRORS0    = 5'h08;
    localparam logic [4:0] ADDRESS_ERRORS_ALL = 5'h0c;
    localparam logic [4:0] ADDRESS_WINDOWS    = 5'h0d;
    localparam logic [4:0] ADDRESS_DROPS      = 5'h0e;
    localparam logic [4:0] ADDRESS_PITCH      = 5'h18;

    // Received words not counted after a wake or a fixed pattern: the line and the receive FIFO still hold about six
    // words of the pattern when PRBS resumes, and each sampler's checker needs two more words to realign.
    localparam logic [4:0] HOLD_WORDS = 5'd16;

    // code sets: set 0 for 2 Gb/s, set 1 for 1 Gb/s; four words each (clock, skew, strobe, flags), and each set
    // keeps the outcome of the last correction and training run on it
    logic [1:0][4:0] set_dcc0, set_dcc90, set_skew0, set_skew90;
    logic [1:0][5:0] set_dqs0, set_dqs90;
    logic [1:0]      set_corrected, set_trained, set_fail, set_failed_in_training;
    logic [1:0][3:0] set_cause, set_fail_state;

    // window pitch of each strobe in half codes, kept with the 2 Gb/s set for the 1 Gb/s training
    logic [6:0]      set_pitch0, set_pitch90;
    logic            set_pitch_valid;
    logic            set_word;

    // the rate of the running correction or training decides which set takes the result
    logic       current;
    logic       target;
    logic [4:0][15:0] error_counts;
    logic [7:0]  drops;
    logic [4:0]  hold_words;
    logic        counting;
    logic        clear;

    assign current = ~full_rate;

    assign dcc0      = set_dcc0[current];
    assign dcc90     = set_dcc90[current];
    assign skew0     = set_skew0[current];
    assign skew90    = set_skew90[current];
    assign dqs0      = set_dqs0[current];
    assign dqs90     = set_dqs90[current];
    assign corrected = set_corrected[current];
    assign counting  = trained && hold_words == 5'd0;
    assign set_word  = reg_addr[4:3] == 2'b10;

    assign full_pitch0      = set_pitch0;
    assign full_pitch90     = set_pitch90;
    assign full_pitch_valid = set_pitch_valid;
    assign full_dqs0        = set_dqs0[0];
    assign full_dqs90       = set_dqs90[0];

    function automatic logic [15:0] add_count(input logic [15:0] total, input logic [4:0] more);
        logic [16:0] sum;
        sum = 17'(total) + 17'(more);
        return sum[16] ? 16'hffff : sum[15:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start                  <= 1'b0;
            train                  <= 1'b0;
            clear                  <= 1'b0;
            full_rate              <= 1'b1;
            idle                   <= 1'b0;
            train_enable           <= 1'b1;
            prbs_enable            <= 1'b1;
            timeout_correction     <= 8'd64;
            timeout_training       <= 8'd64;
            settle_clocks          <= 4'd8;
            count_words            <= 6'd4;
            minimum_width          <= 4'd3;
            pattern                <= 16'h0ff0;
            target                 <= 1'b0;
            set_dcc0               <= {2{5'd16}};
            set_dcc90              <= {2{5'd16}};
            set_skew0              <= {2{5'd16}};
            set_skew90             <= {2{5'd16}};
            set_dqs0               <= '0;
            set_dqs90              <= '0;
            set_corrected          <= '0;
            set_trained            <= '0;
            set_fail               <= '0;
            set_failed_in_training <= '0;
            set_cause              <= '0;
            set_fail_state         <= '0;
            set_pitch0             <= 7'd0;
            set_pitch90            <= 7'd0;
            set_pitch_valid        <= 1'b0;
            error_counts           <= '0;
            drops                  <= '0;
            hold_words             <= HOLD_WORDS;
            done                   <= 1'b0;
            fail                   <= 1'b0;
            fail_cause             <= 4'd0;
            trained                <= 1'b0;
            reg_rdata              <= '0;
        end else begin
            start <= 1'b0;
            train <= 1'b0;
            clear <= 1'b0;

            // control writes
            if (reg_write) begin
                case (reg_addr)
                    ADDRESS_CONTROL: begin
                        start        <= reg_wdata[0];
                        full_rate    <= reg_wdata[1];
                        idle         <= reg_wdata[2];
                        train_enable <= reg_wdata[3];
                        prbs_enable  <= reg_wdata[4];
                        clear        <= reg_wdata[5];
                        train        <= reg_wdata[6];
                    end
                    ADDRESS_TIMEOUT: begin
                        timeout_correction <= reg_wdata[7:0];
                        timeout_training   <= reg_wdata[15:8];
                    end
                    ADDRESS_TRAINING: begin
                        settle_clocks <= reg_wdata[3:0];
                        count_words   <= reg_wdata[9:4];
                        minimum_width <= reg_wdata[13:10];
                    end
                    ADDRESS_PATTERN: pattern <= reg_wdata;
                    default: ;
                endcase
            end

            // code set writes, dropped while a run is busy or finishing; writing the flags word clears the
            // set's failure, so that a set restored by the host never reads done and fail together
            if (reg_write && set_word && !busy) begin
                case (reg_addr[1:0])
                    2'd0: begin
                        set_dcc0[reg_addr[2]]  <= reg_wdata[4:0];
                        set_dcc90[reg_addr[2]] <= reg_wdata[9:5];
                    end
                    2'd1: begin
                        set_skew0[reg_addr[2]]  <= reg_wdata[4:0];
                        set_skew90[reg_addr[2]] <= reg_wdata[9:5];
                    end
                    2'd2: begin
                        set_dqs0[reg_addr[2]]  <= reg_wdata[5:0];
                        set_dqs90[reg_addr[2]] <= reg_wdata[11:6];
                    end
                    default: begin
                        set_corrected[reg_addr[2]]          <= reg_wdata[0];
                        set_trained[reg_addr[2]]            <= reg_wdata[1];
                        set_fail[reg_addr[2]]               <= 1'b0;
                        set_cause[reg_addr[2]]              <= 4'd0;
                        set_failed_in_training[reg_addr[2]] <= 1'b0;
                        set_fail_state[reg_addr[2]]         <= 4'd0;
                    end
                endcase
            end
            if (reg_write && reg_addr == ADDRESS_PITCH && !busy) begin
                set_pitch0      <= reg_wdata[6:0];
                set_pitch90     <= reg_wdata[13:7];
                set_pitch_valid <= reg_wdata[14];
            end

            // runs and their results, each on its own set
            if ((start_taken || train_taken) && !current) begin
                set_pitch_valid <= 1'b0;
            end
            if (start_taken) begin
                target                          <= current;
                set_corrected[current]          <= 1'b0;
                set_trained[current]            <= 1'b0;
                set_fail[current]               <= 1'b0;
                set_cause[current]              <= 4'd0;
                set_failed_in_training[current] <= 1'b0;
                set_fail_state[current]         <= 4'd0;
            end
            if (train_taken) begin
                target                          <= current;
                set_trained[current]            <= 1'b0;
                set_fail[current]               <= 1'b0;
                set_cause[current]              <= 4'd0;
                set_failed_in_training[current] <= 1'b0;
                set_fail_state[current]         <= 4'd0;
            end
            if (correction_finished) begin
                set_dcc0[target]      <= found_dcc0;
                set_dcc90[target]     <= found_dcc90;
                set_skew0[target]     <= found_skew0;
                set_skew90[target]    <= found_skew90;
                set_corrected[target] <= 1'b1;
            end
            if (training_finished) begin
                set_dqs0[target]    <= found_dqs0;
                set_dqs90[target]   <= found_dqs90;
                set_trained[target] <= 1'b1;
            end
            if (training_finished && !target) begin
                set_pitch0      <= pitch0;
                set_pitch90     <= pitch90;
                set_pitch_valid <= pitch_found;
            end
            if (correction_failed) begin
                set_fail[target]               <= 1'b1;
                set_cause[target]              <= correction_cause;
                set_fail_state[target]         <= correction_fail_state;
                set_failed_in_training[target] <= 1'b0;
            end
            if (training_failed) begin
                set_fail[target]               <= 1'b1;
                set_cause[target]              <= training_cause;
                set_fail_state[target]         <= {1'b0, training_fail_state};
                set_failed_in_training[target] <= 1'b1;
            end

            // error counts of the trained link, held while idle or a fixed pattern stops the PRBS and for the
            // first words after it resumes
            if (idle_active || (!prbs_enable && !training_busy)) begin
                hold_words <= HOLD_WORDS;
            end else if (checked && hold_words != 5'd0) begin
                hold_words <= hold_words - 5'd1;
            end

            if (clear || training_finished) begin
                error_counts <= '0;
                drops        <= '0;
            end else begin
                if (checked && counting) begin
                    error_counts[0] <= add_count(error_counts[0], 5'(errors0));
                    error_counts[1] <= add_count(error_counts[1], 5'(errors1));
                    error_counts[2] <= add_count(error_counts[2], 5'(errors2));
                    error_counts[3] <= add_count(error_counts[3], 5'(errors3));
                    error_counts[4] <= add_count(error_counts[4], errors_all);
                end
                if (dropped && counting && drops != 8'hff) begin
                    drops <= drops + 8'd1;
                end
            end

            // status of the set in use; done is a corrected set with no failure since
            done       <= set_corrected[current] && !set_fail[current] && !correction_busy && !correction_finished;
            fail       <= set_fail[current];
            fail_cause <= set_cause[current];
            trained    <= set_trained[current] && !correction_busy && !training_busy && !training_finished;

            // read data, one word clock after the address
            case (reg_addr)
                ADDRESS_CONTROL:  reg_rdata <= {9'd0, 1'b0, 1'b0, prbs_enable, train_enable, idle, full_rate, 1'b0};
                ADDRESS_TIMEOUT:  reg_rdata <= {timeout_training, timeout_correction};
                ADDRESS_TRAINING: reg_rdata <= {2'd0, minimum_width, count_words, settle_clocks};
                ADDRESS_PATTERN:  reg_rdata <= pattern;
                ADDRESS_STATUS:   reg_rdata <= {7'd0, idle_active, busy, trained, fail_cause, fail, done};
                ADDRESS_STATE:    reg_rdata <= {4'd0, set_failed_in_training[current], set_fail_state[current],
                                                training_state, correction_state};
                ADDRESS_RESULT:   reg_rdata <= {3'd0, inverted, search_b, search_a};
                ADDRESS_CLOCKS:   reg_rdata <= {6'd0, correction_clocks};
                ADDRESS_WINDOWS:  reg_rdata <= {2'd0, width90, width0};
                ADDRESS_DROPS:    reg_rdata <= {8'd0, drops};
                ADDRESS_PITCH:    reg_rdata <= {1'b0, set_pitch_valid, set_pitch90, set_pitch0};
                default: begin
                    if (set_word) begin
                        case (reg_addr[1:0])
                            2'd0:    reg_rdata <= {6'd0, set_dcc90[reg_addr[2]], set_dcc0[reg_addr[2]]};
                            2'd1:    reg_rdata <= {6'd0, set_skew90[reg_addr[2]], set_skew0[reg_addr[2]]};
                            2'd2:    reg_rdata <= {4'd0, set_dqs90[reg_addr[2]], set_dqs0[reg_addr[2]]};
                            default: reg_rdata <= {4'd0, set_fail_state[reg_addr[2]],
                                                   set_failed_in_training[reg_addr[2]], set_cause[reg_addr[2]],
                                                   set_fail[reg_addr[2]], set_trained[reg_addr[2]],
                                                   set_corrected[reg_addr[2]]};
                        endcase
                    end else if (reg_addr >= ADDRESS_ERRORS0 && reg_addr <= ADDRESS_ERRORS_ALL) begin
                        reg_rdata <= error_counts[3'(reg_addr - ADDRESS_ERRORS0)];
                    end else begin
                        reg_rdata <= '0;
                    end
                end
            endcase
        end
    end

endmodule
