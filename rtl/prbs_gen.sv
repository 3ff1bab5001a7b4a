module prbs_gen #(
    parameter logic [30:0] SEED = 31'h0000_0001
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  mode,
    output logic [15:0] word
);
    logic [30:0] history;
    logic [30:0] history_next;
    logic [15:0] word_next;

    // history[0] is the newest bit; words go out lsb first
    function automatic logic [46:0] advance(input logic [30:0] start, input logic [1:0] select);
        logic [30:0] shift;
        logic [15:0] bits;
        logic bit_next;
        shift = start;
        for (int i = 0; i < 16; i++) begin
            case (select)
                2'd0:    bit_next = shift[6] ^ shift[5];
                2'd1:    bit_next = shift[14] ^ shift[13];
                default: bit_next = shift[30] ^ shift[27];
            endcase
            bits[i] = bit_next;
            shift = {shift[29:0], bit_next};
        end
        return {shift, bits};
    endfunction

    assign {history_next, word_next} = advance(history, mode);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= SEED;
            word <= '0;
        end else if (enable) begin
            history <= history_next;
            word <= word_next;
        end
    end
endmodule
