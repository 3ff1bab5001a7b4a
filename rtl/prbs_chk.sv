module prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [1:0]  mode,
    input  logic        valid,
    input  logic [15:0] word,
    output logic [15:0] errors
);
    logic [30:0] history;
    logic [1:0]  fill;
    logic [15:0] mismatch;
    logic [30:0] history_next;
    logic [4:0]  count;
    logic [16:0] sum;

    // self-synchronising: each bit is predicted from the bits received before it
    function automatic logic [46:0] predict(input logic [30:0] start, input logic [15:0] bits,
                                            input logic [1:0] select);
        logic [30:0] shift;
        logic [15:0] wrong;
        logic predicted;
        shift = start;
        for (int i = 0; i < 16; i++) begin
            case (select)
                2'd0:    predicted = shift[6] ^ shift[5];
                2'd1:    predicted = shift[14] ^ shift[13];
                default: predicted = shift[30] ^ shift[27];
            endcase
            wrong[i] = predicted ^ bits[i];
            shift = {shift[29:0], bits[i]};
        end
        return {shift, wrong};
    endfunction

    assign {history_next, mismatch} = predict(history, word, mode);

    always_comb begin
        count = '0;
        for (int i = 0; i < 16; i++) count = count + {4'd0, mismatch[i]};
        sum = {1'b0, errors} + {12'd0, count};
    end

    // two words fill the 31-bit history before errors count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            fill <= '0;
            errors <= '0;
        end else if (clear || !enable) begin
            fill <= '0;
            errors <= '0;
        end else if (valid) begin
            history <= history_next;
            if (fill != 2'd2) fill <= fill + 2'd1;
            else errors <= sum[16] ? 16'hffff : sum[15:0];
        end
    end
endmodule
