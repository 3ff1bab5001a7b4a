module runslew_byte #(
    // the strobe line's tie code
    parameter logic [1:0]  TIE_COARSE = 2'd1,
    parameter logic [5:0]  TIE_FINE = 6'd27
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         tx_ck250,
    input  logic         rx_ck250,

    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    input  logic [127:0] tx_data,
    output logic [127:0] rx_data,
    output logic         rx_valid,
    output logic         busy,

    output logic [63:0]  ser_word,
    input  logic [63:0]  deser_word,
    output logic         deser_rst_n,
    output logic         strobe_en,
    output logic         strobe_edge,

    output logic [4:0]   pu_code,
    output logic [4:0]   pd_code,
    output logic [4:0]   vref_code,
    output logic [15:0]  coarse,
    output logic [47:0]  fine,

    output logic         zq_ck,
    output logic         zq_swap,
    output logic [4:0]   zq_pu_code,
    output logic [4:0]   zq_pd_code,
    output logic         zq_pu_half,
    output logic         zq_pd_half,
    input  logic         zq_pu_p,
    input  logic         zq_pu_n,
    input  logic         zq_pd_p,
    input  logic         zq_pd_n
);
    logic core_rst_n;

    reset_sync core_reset (
        .clk(clk),
        .rst_n(rst_n),
        .rst_sync_n(core_rst_n)
    );

    // registers
    logic         train_start, zq_start, prbs_enable, check_enable, zq_override;
    logic [1:0]   prbs_mode;
    logic [4:0]   pu_override, pd_override;
    logic [7:0]   dq_override;
    logic [15:0]  coarse_override;
    logic [47:0]  fine_override;
    logic         training, underflow, overflow;
    logic [4:0]   pu_result, pd_result;
    logic [1:0]   pu_status, pd_status;
    logic [19:0]  zq_run_codes;
    logic [31:0]  cycles;
    logic [23:0]  dq_status;
    logic [15:0]  coarse_trained;
    logic [47:0]  fine_trained;
    logic [55:0]  offsets;
    logic [127:0] prbs_errors, check_errors;

    regs #(
        .TIE_COARSE(TIE_COARSE),
        .TIE_FINE(TIE_FINE)
    ) registers (
        .clk(clk),
        .rst_n(core_rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .train_start(train_start),
        .zq_start(zq_start),
        .prbs_mode(prbs_mode),
        .prbs_enable(prbs_enable),
        .check_enable(check_enable),
        .zq_override(zq_override),
        .pu_override(pu_override),
        .pd_override(pd_override),
        .vref_code(vref_code),
        .dq_override(dq_override),
        .coarse_override(coarse_override),
        .fine_override(fine_override),
        .busy(busy),
        .underflow(underflow),
        .overflow(overflow),
        .pu_code(pu_result),
        .pd_code(pd_result),
        .pu_status(pu_status),
        .pd_status(pd_status),
        .zq_run_codes(zq_run_codes),
        .cycles(cycles),
        .dq_status(dq_status),
        .coarse(coarse_trained),
        .fine(fine_trained),
        .offsets(offsets),
        .prbs_errors(prbs_errors),
        .check_errors(check_errors)
    );

    // transmit words: PRBS7 while training, the test pattern or core data otherwise
    logic [127:0] prbs_word, tx_word;
    logic [1:0]   mode;
    assign mode = training ? 2'd0 : prbs_mode;

    for (genvar k = 0; k < 8; k++) begin : generator
        prbs_gen #(
            .SEED(31'h5a5a_0000 | 31'((k * 37 + 1) & 127))
        ) prbs (
            .clk(clk),
            .rst_n(core_rst_n),
            .enable(1'b1),
            .mode(mode),
            .word(prbs_word[16*k +: 16])
        );
    end

    assign tx_word = (training || prbs_enable) ? prbs_word : tx_data;

    tx_gear transmit (
        .clk(clk),
        .rst_n(core_rst_n),
        .ck250(tx_ck250),
        .word16(tx_word),
        .word8(ser_word)
    );

    // receive words
    logic         read_rst_n, read_run, raw_valid;
    logic [127:0] raw_word, aligned;

    rx_gear receive (
        .ck250(rx_ck250),
        .write_rst_n(deser_rst_n),
        .word8(deser_word),
        .clk(clk),
        .read_rst_n(read_rst_n),
        .read_run(read_run),
        .word16(raw_word),
        .valid(raw_valid),
        .underflow(underflow),
        .overflow(overflow)
    );

    train_seq #(
        .TIE_COARSE(TIE_COARSE),
        .TIE_FINE(TIE_FINE)
    ) sequencer (
        .clk(clk),
        .rst_n(core_rst_n),
        .train_start(train_start),
        .zq_start(zq_start),
        .tx_word(tx_word),
        .rx_word(raw_word),
        .rx_valid(raw_valid),
        .zq_pu_p(zq_pu_p),
        .zq_pu_n(zq_pu_n),
        .zq_pd_p(zq_pd_p),
        .zq_pd_n(zq_pd_n),
        .zq_ck(zq_ck),
        .zq_swap(zq_swap),
        .zq_pu_code(zq_pu_code),
        .zq_pd_code(zq_pd_code),
        .zq_pu_half(zq_pu_half),
        .zq_pd_half(zq_pd_half),
        .pu_result(pu_result),
        .pd_result(pd_result),
        .pu_status(pu_status),
        .pd_status(pd_status),
        .zq_run_codes(zq_run_codes),
        .strobe_en(strobe_en),
        .strobe_edge(strobe_edge),
        .deser_rst_n(deser_rst_n),
        .read_rst_n(read_rst_n),
        .read_run(read_run),
        .training(training),
        .busy(busy),
        .cycles(cycles),
        .aligned(aligned),
        .offsets(offsets),
        .coarse(coarse_trained),
        .fine(fine_trained),
        .dq_status(dq_status),
        .check_errors(check_errors)
    );

    // aligned words valid one cycle after the fifo's
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) rx_valid <= 1'b0;
        else rx_valid <= raw_valid;
    end
    assign rx_data = aligned;

    for (genvar k = 0; k < 8; k++) begin : check_lane
        prbs_chk check (
            .clk(clk),
            .rst_n(core_rst_n),
            .enable(check_enable && !training),
            .clear(train_start),
            .mode(prbs_mode),
            .valid(rx_valid),
            .word(aligned[16*k +: 16]),
            .errors(prbs_errors[16*k +: 16])
        );
    end

    // codes to the analog blocks
    assign pu_code = (zq_override && !busy) ? pu_override : pu_result;
    assign pd_code = (zq_override && !busy) ? pd_override : pd_result;

    for (genvar k = 0; k < 8; k++) begin : codes
        logic manual;
        assign manual = dq_override[k] && !training;
        assign coarse[2*k +: 2] = manual ? coarse_override[2*k +: 2] : coarse_trained[2*k +: 2];
        assign fine[6*k +: 6] = manual ? fine_override[6*k +: 6] : fine_trained[6*k +: 6];
    end
endmodule
