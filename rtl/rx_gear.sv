module rx_gear (
    input  logic         ck250,
    input  logic         write_rst_n,
    input  logic [63:0]  word8,
    input  logic         clk,
    input  logic         read_rst_n,
    input  logic         read_run,
    output logic [127:0] word16,
    output logic         valid,
    output logic         underflow,
    output logic         overflow
);
    localparam int DEPTH = 16;

    logic [63:0] memory [DEPTH];
    logic [4:0]  write_bin, write_gray;
    logic [4:0]  read_bin, read_gray;
    logic [4:0]  read_gray_w1, read_gray_w2;
    logic [4:0]  write_gray_r1, write_gray_r2;
    logic        overflow_write, overflow_r1;

    function automatic logic [4:0] to_gray(input logic [4:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [4:0] from_gray(input logic [4:0] value);
        logic [4:0] result;
        result[4] = value[4];
        for (int i = 3; i >= 0; i--) result[i] = result[i + 1] ^ value[i];
        return result;
    endfunction

    // write side: deser8 launches on the rising edge, so words are taken on the falling edge
    logic [4:0] write_next;
    logic [4:0] read_seen_w;
    assign write_next = write_bin + 5'd1;
    assign read_seen_w = from_gray(read_gray_w2);

    always_ff @(negedge ck250 or negedge write_rst_n) begin
        if (!write_rst_n) begin
            write_bin <= '0;
            write_gray <= '0;
            read_gray_w1 <= '0;
            read_gray_w2 <= '0;
            overflow_write <= 1'b0;
        end else begin
            read_gray_w1 <= read_gray;
            read_gray_w2 <= read_gray_w1;
            write_bin <= write_next;
            write_gray <= to_gray(write_next);
            if (write_bin - read_seen_w >= 5'(DEPTH)) overflow_write <= 1'b1;
        end
    end

    always_ff @(negedge ck250) memory[write_bin[3:0]] <= word8;

    // read side: two entries a core cycle, started at a fixed time after the strobe
    logic [4:0] write_seen_r;
    assign write_seen_r = from_gray(write_gray_r2);

    always_ff @(posedge clk or negedge read_rst_n) begin
        if (!read_rst_n) begin
            write_gray_r1 <= '0;
            write_gray_r2 <= '0;
            overflow_r1 <= 1'b0;
            overflow <= 1'b0;
            read_bin <= '0;
            read_gray <= '0;
            word16 <= '0;
            valid <= 1'b0;
            underflow <= 1'b0;
        end else begin
            write_gray_r1 <= write_gray;
            write_gray_r2 <= write_gray_r1;
            overflow_r1 <= overflow_write;
            overflow <= overflow_r1;
            valid <= read_run;
            if (read_run) begin
                for (int k = 0; k < 8; k++)
                    word16[16*k +: 16] <= {memory[read_bin[3:0] + 4'd1][8*k +: 8],
                                           memory[read_bin[3:0]][8*k +: 8]};
                read_bin <= read_bin + 5'd2;
                read_gray <= to_gray(read_bin + 5'd2);
                if (write_seen_r - read_bin < 5'd2) underflow <= 1'b1;
            end
        end
    end
endmodule
