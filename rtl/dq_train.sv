module dq_train #(
    parameter int unsigned BASE_WORDS = 4,
    parameter int unsigned MATCH_WORDS = 4,
    parameter int unsigned SETTLE_CYCLES = 12,
    parameter int unsigned VOTE_WORDS = 16,
    parameter int unsigned CHECK_WORDS = 64,
    parameter int unsigned TIMEOUT_CYCLES = 1024,
    // the strobe line's tie code, so an untrained DQ waits at the strobe's own delay
    parameter logic [1:0]  TIE_COARSE = 2'd1,
    parameter logic [5:0]  TIE_FINE = 6'd27
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] tx_word,
    input  logic [15:0] rx_word,
    input  logic        rx_valid,
    input  logic        restart,
    input  logic        align_start,
    input  logic        skew_start,
    input  logic        check_start,
    output logic        busy,
    output logic [15:0] aligned,
    output logic [6:0]  offset,
    output logic [1:0]  coarse,
    output logic [5:0]  fine,
    output logic [2:0]  status,
    output logic [15:0] check_errors
);
    localparam int unsigned DEPTH = BASE_WORDS + 9;

    typedef enum logic [2:0] {IDLE, ALIGN, SETTLE, VOTE, CHECK} state_t;
    typedef enum logic [1:0] {TOP, BOTTOM, BINARY} search_t;

    localparam logic [2:0] STATUS_OK = 3'd0;
    localparam logic [2:0] STATUS_LATE = 3'd1;
    localparam logic [2:0] STATUS_EARLY = 3'd2;
    localparam logic [2:0] STATUS_ALIGN = 3'd3;
    localparam logic [2:0] STATUS_TIMEOUT = 3'd4;
    localparam logic [2:0] STATUS_CHECK = 3'd5;

    state_t      state;
    search_t     search;
    logic [15:0] history [DEPTH];
    logic [15:0] previous;
    logic [2:0]  agreements;
    logic [6:0]  words;
    logic [10:0] timer;
    logic [4:0]  settle;
    logic [5:0]  low, high;
    logic [8:0]  early, total;
    logic [8:0]  early_low, total_low, early_high, total_high;

    // known sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < DEPTH; i++) history[i] <= '0;
        end else begin
            history[0] <= tx_word;
            for (int i = 1; i < DEPTH; i++) history[i] <= history[i - 1];
        end
    end

    // offset = 16 * word latency + bit slip, searched over one PRBS7 period
    logic [3:0]  slip;
    logic [2:0]  latency;
    logic [31:0] joined;
    logic [15:0] shifted, expected;
    logic        expected_before;
    assign slip = offset[3:0];
    assign latency = offset[6:4];
    assign joined = {rx_word, previous};
    assign shifted = joined[{1'b0, slip} +: 16];
    assign expected = history[BASE_WORDS + 32'(latency)];
    assign expected_before = history[BASE_WORDS + 32'(latency) + 1][15];

    // edge-aligned votes: on a transition the sampler reads the new bit when the data is early
    logic [15:0] transitions, agree;
    logic [4:0]  vote_early, vote_total, word_errors;
    assign transitions = expected ^ {expected[14:0], expected_before};
    assign agree = ~(shifted ^ expected);

    always_comb begin
        vote_early = '0;
        vote_total = '0;
        word_errors = '0;
        for (int i = 0; i < 16; i++) begin
            vote_early = vote_early + {4'd0, transitions[i] & agree[i]};
            vote_total = vote_total + {4'd0, transitions[i]};
            word_errors = word_errors + {4'd0, ~agree[i]};
        end
    end

    logic is_early;
    assign is_early = {early, 1'b0} > {1'b0, total};

    logic [16:0] errors_sum;
    assign errors_sum = {1'b0, check_errors} + {12'd0, word_errors};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            aligned <= '0;
        end else if (rx_valid) begin
            previous <= rx_word;
            aligned <= shifted;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            search <= TOP;
            busy <= 1'b0;
            offset <= '0;
            coarse <= TIE_COARSE;
            fine <= TIE_FINE;
            status <= STATUS_OK;
            check_errors <= '0;
            agreements <= '0;
            words <= '0;
            timer <= '0;
            settle <= '0;
            low <= '0;
            high <= '0;
            early <= '0;
            total <= '0;
            early_low <= '0;
            total_low <= '0;
            early_high <= '0;
            total_high <= '0;
        end else begin
            if (state != IDLE) timer <= timer + 11'd1;

            if (state != IDLE && timer == 11'(TIMEOUT_CYCLES - 1)) begin
                state <= IDLE;
                busy <= 1'b0;
                status <= STATUS_TIMEOUT;
                if (state != ALIGN && state != CHECK) begin
                    coarse <= TIE_COARSE;
                    fine <= TIE_FINE;
                end
            end else begin
                case (state)
                    IDLE: begin
                        timer <= '0;
                        if (restart) begin
                            status <= STATUS_OK;
                            coarse <= TIE_COARSE;
                            fine <= TIE_FINE;
                            check_errors <= '0;
                        end else if (align_start) begin
                            state <= ALIGN;
                            busy <= 1'b1;
                            offset <= '0;
                            agreements <= '0;
                        end else if (skew_start && status == STATUS_OK) begin
                            state <= SETTLE;
                            search <= TOP;
                            busy <= 1'b1;
                            settle <= '0;
                            coarse <= 2'd0;
                            fine <= 6'd63;
                        end else if (check_start && status != STATUS_ALIGN) begin
                            state <= CHECK;
                            busy <= 1'b1;
                            words <= '0;
                            check_errors <= '0;
                        end
                    end

                    ALIGN: if (rx_valid) begin
                        if (shifted == expected) begin
                            agreements <= agreements + 3'd1;
                            if (agreements == 3'(MATCH_WORDS - 1)) begin
                                state <= IDLE;
                                busy <= 1'b0;
                            end
                        end else begin
                            agreements <= '0;
                            if (offset == 7'd126) begin
                                state <= IDLE;
                                busy <= 1'b0;
                                status <= STATUS_ALIGN;
                            end else begin
                                offset <= offset + 7'd1;
                            end
                        end
                    end

                    SETTLE: begin
                        settle <= settle + 5'd1;
                        if (settle == 5'(SETTLE_CYCLES - 1)) begin
                            state <= VOTE;
                            words <= '0;
                            early <= '0;
                            total <= '0;
                        end
                    end

                    VOTE: if (rx_valid && words != 7'(VOTE_WORDS)) begin
                        words <= words + 7'd1;
                        early <= early + {4'd0, vote_early};
                        total <= total + {4'd0, vote_total};
                    end else if (words == 7'(VOTE_WORDS)) begin
                        state <= SETTLE;
                        settle <= '0;
                        case (search)
                            TOP: begin
                                if (!is_early) begin
                                    search <= BOTTOM;
                                    early_high <= early;
                                    total_high <= total;
                                    fine <= 6'd0;
                                end else if (coarse == 2'd3) begin
                                    state <= IDLE;
                                    busy <= 1'b0;
                                    status <= STATUS_EARLY;
                                end else begin
                                    coarse <= coarse + 2'd1;
                                end
                            end
                            BOTTOM: begin
                                if (!is_early && coarse == 2'd0) begin
                                    state <= IDLE;
                                    busy <= 1'b0;
                                    status <= STATUS_LATE;
                                end else begin
                                    search <= BINARY;
                                    low <= 6'd0;
                                    high <= 6'd63;
                                    early_low <= early;
                                    total_low <= total;
                                    fine <= 6'd31;
                                end
                            end
                            default: begin
                                logic [5:0] low_next, high_next;
                                low_next = is_early ? fine : low;
                                high_next = is_early ? high : fine;
                                low <= low_next;
                                high <= high_next;
                                if (is_early) begin
                                    early_low <= early;
                                    total_low <= total;
                                end else begin
                                    early_high <= early;
                                    total_high <= total;
                                end
                                if (high_next - low_next == 6'd1) begin
                                    // keep the side whose vote lies nearer an even split
                                    logic [9:0] early_sum, total_sum;
                                    early_sum = is_early ? {1'b0, early} + {1'b0, early_high}
                                                         : {1'b0, early_low} + {1'b0, early};
                                    total_sum = is_early ? {1'b0, total} + {1'b0, total_high}
                                                         : {1'b0, total_low} + {1'b0, total};
                                    fine <= ({early_sum, 1'b0} < {1'b0, total_sum}) ? low_next : high_next;
                                    state <= IDLE;
                                    busy <= 1'b0;
                                end else begin
                                    fine <= 6'((7'(low_next) + 7'(high_next)) >> 1);
                                end
                            end
                        endcase
                    end

                    CHECK: if (rx_valid) begin
                        words <= words + 7'd1;
                        check_errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
                        if (words == 7'(CHECK_WORDS - 1)) begin
                            state <= IDLE;
                            busy <= 1'b0;
                            if (errors_sum != 17'd0 && status == STATUS_OK) status <= STATUS_CHECK;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end
endmodule
