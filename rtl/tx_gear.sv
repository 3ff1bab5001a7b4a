module tx_gear (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         ck250,
    input  logic [127:0] word16,
    output logic [63:0]  word8
);
    logic [127:0] hold;
    logic         upper;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hold <= '0;
        else hold <= word16;
    end

    // ser8 captures on the rising edge of ck250, so words leave on the falling
    // edge. Both falling edges sit inside one core cycle, and rst_n is released
    // on a core edge, so the lower byte always goes first.
    always_ff @(negedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            upper <= 1'b0;
            word8 <= '0;
        end else begin
            upper <= ~upper;
            for (int k = 0; k < 8; k++)
                word8[8*k +: 8] <= upper ? hold[16*k + 8 +: 8] : hold[16*k +: 8];
        end
    end
endmodule
