module kutqa_rx_fifo (
    input  logic        rxclk,
    input  logic        rstrx_n,
    input  logic [7:0]  rx_word,
    input  logic        clk125,
    input  logic        rst125_n,
    output logic [15:0] word,
    output logic        valid,
    output logic        dropped
);

    logic [15:0] memory [4];
    logic [2:0]  read_gray;

    // write side
    logic [7:0] first_half;
    logic       second;
    logic [2:0] write_pointer;
    logic [2:0] write_gray;
    logic [2:0] read_gray_seen;
    logic       drop_toggle;
    logic [2:0] write_pointer_next;
    logic [2:0] write_gray_next;
    logic       full;

    assign write_pointer_next = write_pointer + 3'd1;
    assign write_gray_next    = write_pointer_next ^ (write_pointer_next >> 1);
    assign full               = write_gray == {~read_gray_seen[2:1], read_gray_seen[0]};

    kutqa_sync #(.WIDTH(3)) read_pointer_sync (
        .clk(rxclk), .rst_n(rstrx_n), .d(read_gray), .q(read_gray_seen)
    );

    // Each entry holds two rx words, because four entries of one word cannot cover the round trip of the two
    // synchronisers at 250 MHz. rxclk and clk125 share one source, so the reader drains an entry every word clock;
    // the FIFO can fill only when rxclk moves earlier (a strobe delay stepped back) or meets a clk125 edge, and the
    // word is then dropped and counted, so that no unread entry is overwritten.
    always_ff @(posedge rxclk or negedge rstrx_n) begin
        if (!rstrx_n) begin
            first_half    <= '0;
            second        <= 1'b0;
            write_pointer <= '0;
            write_gray    <= '0;
            drop_toggle   <= 1'b0;
        end else begin
            second <= ~second;
            if (!second) begin
                first_half <= rx_word;
            end else if (full) begin
                drop_toggle <= ~drop_toggle;
            end else begin
                write_pointer <= write_pointer_next;
                write_gray    <= write_gray_next;
            end
        end
    end

    always_ff @(posedge rxclk) begin
        if (second && !full) begin
            memory[write_pointer[1:0]] <= {rx_word, first_half};
        end
    end

    // read side
    logic [2:0] read_pointer;
    logic [2:0] write_gray_seen;
    logic [2:0] read_pointer_next;
    logic       drop_seen;
    logic       drop_last;

    assign read_pointer_next = read_pointer + 3'd1;

    kutqa_sync #(.WIDTH(3)) write_pointer_sync (
        .clk(clk125), .rst_n(rst125_n), .d(write_gray), .q(write_gray_seen)
    );

    kutqa_sync #(.WIDTH(1)) drop_sync (
        .clk(clk125), .rst_n(rst125_n), .d(drop_toggle), .q(drop_seen)
    );

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            read_pointer <= '0;
            read_gray    <= '0;
            word         <= '0;
            valid        <= 1'b0;
            drop_last    <= 1'b0;
            dropped      <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (read_gray != write_gray_seen) begin
                word         <= memory[read_pointer[1:0]];
                valid        <= 1'b1;
                read_pointer <= read_pointer_next;
                read_gray    <= read_pointer_next ^ (read_pointer_next >> 1);
            end

            drop_last <= drop_seen;
            dropped   <= drop_seen != drop_last;
        end
    end

endmodule
