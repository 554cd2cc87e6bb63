module kutqa_prbs7_generator (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    // the last seven bits sent, oldest in bit 0; x^7 + x^6 + 1 gives each bit from the bits seven and six before it
    logic [6:0]  history;
    logic [22:0] stream;

    assign stream[6:0] = history;

    for (genvar i = 0; i < 16; i++) begin : next_bit
        assign stream[i + 7] = stream[i] ^ stream[i + 1];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'h7f;
            word    <= '0;
        end else begin
            history <= stream[22:16];
            word    <= stream[22:7];
        end
    end

endmodule
