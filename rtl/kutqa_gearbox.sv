module kutqa_gearbox (
    input  logic        clk125,
    input  logic        rst125_n,
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic [15:0] word,
    output logic [7:0]  tx_word
);

    logic [15:0] held;
    logic        toggle;
    logic        toggle_seen;

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            held   <= '0;
            toggle <= 1'b0;
        end else begin
            held   <= word;
            toggle <= ~toggle;
        end
    end

    // clk125 is clk250 divided by two, so the toggle is sampled as synchronous data: a changed toggle marks the
    // first clk250 edge of a new word
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            toggle_seen <= 1'b0;
            tx_word     <= '0;
        end else begin
            toggle_seen <= toggle;
            tx_word     <= (toggle != toggle_seen) ? held[7:0] : held[15:8];
        end
    end

endmodule
