module train_seq #(
    parameter int unsigned READ_DELAY = 6,
    parameter int unsigned FILL_CYCLES = 8,
    parameter int unsigned ZQ_SAMPLES_PER_STATE = 3,
    parameter int unsigned ZQ_TIMEOUT = 2048,
    parameter int unsigned DQ_TIMEOUT = 1024,
    parameter int unsigned BASE_WORDS = 4,
    parameter logic [1:0]  TIE_COARSE = 2'd1,
    parameter logic [5:0]  TIE_FINE = 6'd27
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         train_start,
    input  logic         zq_start,
    input  logic [127:0] tx_word,
    input  logic [127:0] rx_word,
    input  logic         rx_valid,
    input  logic         zq_pu_p,
    input  logic         zq_pu_n,
    input  logic         zq_pd_p,
    input  logic         zq_pd_n,
    output logic         zq_ck,
    output logic         zq_swap,
    output logic [4:0]   zq_pu_code,
    output logic [4:0]   zq_pd_code,
    output logic         zq_pu_half,
    output logic         zq_pd_half,
    output logic [4:0]   pu_result,
    output logic [4:0]   pd_result,
    output logic [1:0]   pu_status,
    output logic [1:0]   pd_status,
    output logic [19:0]  zq_run_codes,
    output logic         strobe_en,
    output logic         strobe_edge,
    output logic         deser_rst_n,
    output logic         read_rst_n,
    output logic         read_run,
    output logic         training,
    output logic         busy,
    output logic [31:0]  cycles,
    output logic [127:0] aligned,
    output logic [55:0]  offsets,
    output logic [15:0]  coarse,
    output logic [47:0]  fine,
    output logic [23:0]  dq_status,
    output logic [127:0] check_errors
);
    typedef enum logic [3:0] {
        IDLE, ZQ_PU, ZQ_PD, PARK, HOLD, SWITCH, RELEASE, START, FILL,
        ALIGN, SKEW, CHECK, WAIT_DQ
    } state_t;

    state_t     state, after_phase;
    logic [1:0] stage;
    logic       target_edge;
    logic       zq_only;
    logic [4:0] wait_count;
    logic       pu_loop;

    // zq
    logic       search_start, search_weak_high, search_done, search_half;
    logic       search_p, search_n;
    logic [4:0] search_code, search_result, search_code_a, search_code_b;
    logic [1:0] search_status;

    assign search_p = pu_loop ? zq_pu_p : zq_pd_p;
    assign search_n = pu_loop ? zq_pu_n : zq_pd_n;

    zq_search #(
        .SAMPLES_PER_STATE(ZQ_SAMPLES_PER_STATE),
        .TIMEOUT_CYCLES(ZQ_TIMEOUT)
    ) search (
        .clk(clk),
        .rst_n(rst_n),
        .start(search_start),
        .weak_high(search_weak_high),
        .cmp_p(search_p),
        .cmp_n(search_n),
        .cmp_ck(zq_ck),
        .swap(zq_swap),
        .code(search_code),
        .half(search_half),
        .done(search_done),
        .result(search_result),
        .status(search_status),
        .run_code_a(search_code_a),
        .run_code_b(search_code_b)
    );

    assign zq_pu_code = (state == ZQ_PU) ? search_code : pu_result;
    assign zq_pd_code = (state == ZQ_PD) ? search_code : pd_result;
    assign zq_pu_half = (state == ZQ_PU) && search_half;
    assign zq_pd_half = (state == ZQ_PD) && search_half;

    // per-DQ alignment and deskew
    logic restart, align_start, skew_start, check_start;
    logic [7:0] dq_busy;

    for (genvar k = 0; k < 8; k++) begin : lane
        dq_train #(
            .BASE_WORDS(BASE_WORDS),
            .TIMEOUT_CYCLES(DQ_TIMEOUT),
            .TIE_COARSE(TIE_COARSE),
            .TIE_FINE(TIE_FINE)
        ) dq (
            .clk(clk),
            .rst_n(rst_n),
            .tx_word(tx_word[16*k +: 16]),
            .rx_word(rx_word[16*k +: 16]),
            .rx_valid(rx_valid),
            .restart(restart),
            .align_start(align_start),
            .skew_start(skew_start),
            .check_start(check_start),
            .busy(dq_busy[k]),
            .aligned(aligned[16*k +: 16]),
            .offset(offsets[7*k +: 7]),
            .coarse(coarse[2*k +: 2]),
            .fine(fine[6*k +: 6]),
            .status(dq_status[3*k +: 3]),
            .check_errors(check_errors[16*k +: 16])
        );
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            after_phase <= IDLE;
            stage <= '0;
            target_edge <= 1'b0;
            zq_only <= 1'b0;
            wait_count <= '0;
            pu_loop <= 1'b1;
            search_start <= 1'b0;
            search_weak_high <= 1'b0;
            pu_result <= 5'd16;
            pd_result <= 5'd16;
            pu_status <= '0;
            pd_status <= '0;
            zq_run_codes <= {4{5'd16}};
            strobe_en <= 1'b0;
            strobe_edge <= 1'b0;
            deser_rst_n <= 1'b0;
            read_rst_n <= 1'b0;
            read_run <= 1'b0;
            training <= 1'b0;
            busy <= 1'b0;
            cycles <= '0;
            restart <= 1'b0;
            align_start <= 1'b0;
            skew_start <= 1'b0;
            check_start <= 1'b0;
        end else begin
            search_start <= 1'b0;
            restart <= 1'b0;
            align_start <= 1'b0;
            skew_start <= 1'b0;
            check_start <= 1'b0;
            if (busy) cycles <= cycles + 32'd1;

            case (state)
                IDLE: if (train_start || zq_start) begin
                    busy <= 1'b1;
                    training <= train_start;
                    zq_only <= !train_start;
                    cycles <= '0;
                    stage <= '0;
                    restart <= train_start;
                    pu_loop <= 1'b1;
                    search_weak_high <= 1'b0;
                    search_start <= 1'b1;
                    state <= ZQ_PU;
                end

                ZQ_PU: if (search_done) begin
                    pu_result <= search_result;
                    pu_status <= search_status;
                    zq_run_codes[9:0] <= {search_code_b, search_code_a};
                    pu_loop <= 1'b0;
                    search_weak_high <= 1'b1;
                    search_start <= 1'b1;
                    state <= ZQ_PD;
                end

                ZQ_PD: if (search_done) begin
                    pd_result <= search_result;
                    pd_status <= search_status;
                    zq_run_codes[19:10] <= {search_code_b, search_code_a};
                    pu_loop <= 1'b1;
                    if (zq_only) begin
                        busy <= 1'b0;
                        state <= IDLE;
                    end else begin
                        target_edge <= 1'b0;
                        after_phase <= ALIGN;
                        wait_count <= '0;
                        state <= PARK;
                    end
                end

                // the strobe phase changes only while parked, with the divider and
                // the fifo write side held in reset and released together
                PARK: begin
                    strobe_en <= 1'b0;
                    read_run <= 1'b0;
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'd3) begin
                        wait_count <= '0;
                        state <= HOLD;
                    end
                end

                HOLD: begin
                    deser_rst_n <= 1'b0;
                    read_rst_n <= 1'b0;
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'd1) begin
                        wait_count <= '0;
                        state <= SWITCH;
                    end
                end

                SWITCH: begin
                    strobe_edge <= target_edge;
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'd3) begin
                        wait_count <= '0;
                        deser_rst_n <= 1'b1;
                        read_rst_n <= 1'b1;
                        state <= RELEASE;
                    end
                end

                RELEASE: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'd1) begin
                        wait_count <= '0;
                        strobe_en <= 1'b1;
                        state <= START;
                    end
                end

                // reading starts a fixed time after the strobe, so the word latency
                // is the same in centred and edge-aligned mode
                START: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(READ_DELAY - 1)) begin
                        wait_count <= '0;
                        read_run <= 1'b1;
                        state <= FILL;
                    end
                end

                FILL: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(FILL_CYCLES - 1)) begin
                        wait_count <= '0;
                        state <= after_phase;
                    end
                end

                ALIGN: begin
                    align_start <= 1'b1;
                    state <= WAIT_DQ;
                end

                SKEW: begin
                    skew_start <= 1'b1;
                    state <= WAIT_DQ;
                end

                CHECK: begin
                    check_start <= 1'b1;
                    state <= WAIT_DQ;
                end

                WAIT_DQ: if (!align_start && !skew_start && !check_start && dq_busy == '0) begin
                    stage <= stage + 2'd1;
                    wait_count <= '0;
                    case (stage)
                        2'd0: begin
                            target_edge <= 1'b1;
                            after_phase <= SKEW;
                            state <= PARK;
                        end
                        2'd1: begin
                            target_edge <= 1'b0;
                            after_phase <= ALIGN;
                            state <= PARK;
                        end
                        2'd2: state <= CHECK;
                        default: begin
                            busy <= 1'b0;
                            training <= 1'b0;
                            state <= IDLE;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule
