module kutqa_prbs7_checker #(
    parameter int WIDTH = 4,
    parameter int COUNT_BITS = $clog2(WIDTH + 1)
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [WIDTH-1:0]      bits,
    input  logic                  valid,
    input  logic                  hold,
    output logic [COUNT_BITS-1:0] errors,
    output logic                  checked
);

    // the seven bits before this word, oldest in bit 0
    logic [6:0]            history;
    logic [WIDTH+6:0]      stream;
    logic [WIDTH-1:0]      wrong;
    logic [COUNT_BITS-1:0] count;
    logic [WIDTH+6:0]      predicted;

    assign stream = {bits, history};

    // bits that the history alone predicts, used while hold keeps the alignment
    always_comb begin
        predicted = {{WIDTH{1'b0}}, history};
        for (int i = 0; i < WIDTH; i++) begin
            predicted[i + 7] = predicted[i + 1] ^ predicted[i];
        end
    end

    // each bit against the two bits six and seven before it, so the checker aligns itself on any seven received
    // bits; seven zeros in a row also count, because a silent sampler would otherwise pass
    for (genvar i = 0; i < WIDTH; i++) begin : bit_check
        assign wrong[i] = hold ? bits[i] != predicted[i + 7]
                               : (stream[i + 7] ^ stream[i + 1] ^ stream[i]) || stream[i + 7:i + 1] == 7'd0;
    end

    always_comb begin
        count = '0;
        for (int i = 0; i < WIDTH; i++) begin
            count = count + COUNT_BITS'(wrong[i]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            errors  <= '0;
            checked <= 1'b0;
        end else begin
            checked <= valid;
            errors  <= valid ? count : '0;
            if (valid) begin
                history <= hold ? predicted[WIDTH+6:WIDTH] : stream[WIDTH+6:WIDTH];
            end
        end
    end

endmodule
