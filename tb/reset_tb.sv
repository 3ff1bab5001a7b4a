`timescale 1ps / 1ps

module reset_tb;
    logic         clk = 0, tx_ck250 = 0, rx_ck250 = 0, rst_n = 0;
    logic         psel = 0, penable = 0, pwrite = 0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0;
    logic [127:0] tx_data = '0;
    logic [63:0]  deser_word = '0;
    logic         zq_pu_p = 0, zq_pu_n = 0, zq_pd_p = 0, zq_pd_n = 0;

    logic [31:0]  prdata;
    logic         pready, pslverr, rx_valid, busy;
    logic [127:0] rx_data;
    logic [63:0]  ser_word;
    logic         deser_rst_n, strobe_en, strobe_edge;
    logic [4:0]   pu_code, pd_code, vref_code, zq_pu_code, zq_pd_code;
    logic [15:0]  coarse;
    logic [47:0]  fine;
    logic         zq_ck, zq_swap, zq_pu_half, zq_pd_half;

    runslew_byte dut (.*);

    always #4000 clk = ~clk;
    always #2000 tx_ck250 = ~tx_ck250;

    function automatic int unknown(input logic [127:0] value, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic int unknown_outputs();
        return unknown(prdata, 32) + unknown(pready, 1) + unknown(pslverr, 1)
             + unknown(rx_data, 128) + unknown(rx_valid, 1) + unknown(busy, 1)
             + unknown(ser_word, 64) + unknown(deser_rst_n, 1) + unknown(strobe_en, 1)
             + unknown(strobe_edge, 1) + unknown(pu_code, 5) + unknown(pd_code, 5)
             + unknown(vref_code, 5) + unknown(coarse, 16) + unknown(fine, 48)
             + unknown(zq_ck, 1) + unknown(zq_swap, 1) + unknown(zq_pu_code, 5)
             + unknown(zq_pd_code, 5) + unknown(zq_pu_half, 1) + unknown(zq_pd_half, 1);
    endfunction

    // output bits count once, whether unknown in reset, after its release, or both
    initial begin
        int in_reset, released;
        #40000;
        in_reset = unknown_outputs();
        rst_n = 1;
        #80000;
        released = unknown_outputs();
        $display("reset_unknown_in_reset = %0d", in_reset);
        $display("reset_unknown_released = %0d", released);
        $display("reset_unknown_outputs = %0d", in_reset > released ? in_reset : released);
        $finish;
    end
endmodule
