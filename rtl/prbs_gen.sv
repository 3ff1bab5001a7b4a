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
    always_comb begin
        logic [30:0] shift;
        logic bit_next;
        shift = history;
        for (int i = 0; i < 16; i++) begin
            case (mode)
                2'd0:    bit_next = shift[6] ^ shift[5];
                2'd1:    bit_next = shift[14] ^ shift[13];
                default: bit_next = shift[30] ^ shift[27];
            endcase
            word_next[i] = bit_next;
            shift = {shift[29:0], bit_next};
        end
        history_next = shift;
    end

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
