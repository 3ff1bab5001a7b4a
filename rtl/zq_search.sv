module zq_search #(
    parameter int unsigned SAMPLES_PER_STATE = 3,
    parameter int unsigned SETTLE_CYCLES = 4,
    parameter int unsigned TIMEOUT_CYCLES = 2048,
    parameter logic [4:0]  RESET_CODE = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       weak_high,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       cmp_ck,
    output logic       swap,
    output logic [4:0] code,
    output logic       half,
    output logic       done,
    output logic [4:0] result,
    output logic [1:0] status,
    output logic [4:0] run_code_a,
    output logic [4:0] run_code_b
);
    localparam int unsigned SAMPLES = 2 * SAMPLES_PER_STATE;

    typedef enum logic [2:0] {IDLE, SETTLE, SAMPLE, RELEASE, DECIDE, FINISH} state_t;
    typedef enum logic [1:0] {STEP_SAR, STEP_ZERO, STEP_HALF} step_t;

    state_t      state;
    step_t       step;
    logic        run;
    logic [2:0]  bit_index;
    logic [4:0]  accumulated;
    logic [3:0]  sample;
    logic [3:0]  votes_total;
    logic [3:0]  votes_own;
    logic [3:0]  wait_count;
    logic [11:0] timer;
    logic [1:0]  status_a;
    logic        p_sync1, p_sync2, n_sync1, n_sync2;

    // comparator outputs are asynchronous to the core clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_sync1 <= 1'b0;
            p_sync2 <= 1'b0;
            n_sync1 <= 1'b0;
            n_sync2 <= 1'b0;
        end else begin
            p_sync1 <= cmp_p;
            p_sync2 <= p_sync1;
            n_sync1 <= cmp_n;
            n_sync2 <= n_sync1;
        end
    end

    logic answered, released, node_high, too_weak, decision;
    assign answered = p_sync2 ^ n_sync2;
    assign released = !p_sync2 && !n_sync2;
    assign node_high = p_sync2 ^ swap;
    assign too_weak = node_high ~^ weak_high;

    // majority of all samples; a tie, which an offset larger than the
    // difference makes on every swapped pair, goes to the run's own swap state
    always_comb begin
        if (votes_total > 4'(SAMPLES_PER_STATE)) decision = 1'b1;
        else if (votes_total < 4'(SAMPLES_PER_STATE)) decision = 1'b0;
        else decision = (2 * votes_own > 4'(SAMPLES_PER_STATE));
    end

    logic [5:0] sum_codes;
    logic [4:0] average;
    assign sum_codes = {1'b0, run_code_a} + {1'b0, result} + 6'd1;
    assign average = 5'(sum_codes >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= STEP_SAR;
            run <= 1'b0;
            bit_index <= '0;
            accumulated <= '0;
            sample <= '0;
            votes_total <= '0;
            votes_own <= '0;
            wait_count <= '0;
            timer <= '0;
            cmp_ck <= 1'b0;
            swap <= 1'b0;
            code <= RESET_CODE;
            half <= 1'b0;
            done <= 1'b0;
            result <= RESET_CODE;
            status <= '0;
            status_a <= '0;
            run_code_a <= RESET_CODE;
            run_code_b <= RESET_CODE;
        end else begin
            done <= 1'b0;
            if (state != IDLE) timer <= timer + 12'd1;

            if (state != IDLE && timer == 12'(TIMEOUT_CYCLES - 1)) begin
                state <= IDLE;
                    done <= 1'b1;
                cmp_ck <= 1'b0;
                half <= 1'b0;
                code <= RESET_CODE;
                result <= RESET_CODE;
                status <= 2'd3;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        state <= SETTLE;
                        timer <= '0;
                        run <= 1'b0;
                        step <= STEP_SAR;
                        bit_index <= 3'd4;
                        accumulated <= '0;
                        code <= 5'd16;
                        half <= 1'b0;
                        wait_count <= '0;
                    end

                    SETTLE: begin
                        wait_count <= wait_count + 4'd1;
                        if (wait_count == 4'(SETTLE_CYCLES - 1)) begin
                            state <= SAMPLE;
                            sample <= '0;
                            votes_total <= '0;
                            votes_own <= '0;
                            swap <= run;
                            cmp_ck <= 1'b1;
                        end
                    end

                    SAMPLE: if (cmp_ck && answered) begin
                        cmp_ck <= 1'b0;
                        if (too_weak) begin
                            votes_total <= votes_total + 4'd1;
                            if (swap == run) votes_own <= votes_own + 4'd1;
                        end
                        sample <= sample + 4'd1;
                        state <= RELEASE;
                    end

                    RELEASE: if (released) begin
                        if (sample == 4'(SAMPLES)) begin
                            state <= DECIDE;
                        end else begin
                            swap <= ~swap;
                            cmp_ck <= 1'b1;
                            state <= SAMPLE;
                        end
                    end

                    DECIDE: begin
                        state <= SETTLE;
                        wait_count <= '0;
                        half <= 1'b0;
                        case (step)
                            STEP_SAR: begin
                                logic [4:0] kept;
                                kept = decision ? code : accumulated;
                                accumulated <= kept;
                                if (bit_index != 3'd0) begin
                                    bit_index <= bit_index - 3'd1;
                                    code <= kept | (5'd1 << (bit_index - 3'd1));
                                end else if (kept == 5'd31) begin
                                    result <= 5'd31;
                                    status <= 2'd2;
                                    state <= FINISH;
                                end else if (kept == 5'd0) begin
                                    step <= STEP_ZERO;
                                    code <= 5'd0;
                                end else begin
                                    step <= STEP_HALF;
                                    code <= kept;
                                    half <= 1'b1;
                                end
                            end
                            STEP_ZERO: begin
                                if (!decision) begin
                                    result <= 5'd0;
                                    status <= 2'd1;
                                    state <= FINISH;
                                end else begin
                                    step <= STEP_HALF;
                                    half <= 1'b1;
                                end
                            end
                            default: begin
                                result <= decision ? accumulated + 5'd1 : accumulated;
                                status <= 2'd0;
                                state <= FINISH;
                            end
                        endcase
                    end

                    FINISH: begin
                        if (!run) begin
                            run_code_a <= result;
                            status_a <= status;
                            run <= 1'b1;
                            step <= STEP_SAR;
                            bit_index <= 3'd4;
                            accumulated <= '0;
                            code <= 5'd16;
                            wait_count <= '0;
                            state <= SETTLE;
                        end else begin
                            // a saturated run flags the pair, and the codes are averaged
                            run_code_b <= result;
                            result <= average;
                            code <= average;
                            if (status_a != 2'd0) status <= status_a;
                                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end
endmodule
