module analog_twin (
    output logic        clk,
    output logic        tx_ck250,
    output logic        rx_ck250,
    input  logic [63:0] ser_word,
    output logic [63:0] deser_word,
    input  logic        deser_rst_n,
    input  logic        strobe_en,
    input  logic        strobe_edge,
    input  logic [15:0] coarse,
    input  logic [47:0] fine,
    input  logic        zq_ck,
    input  logic        zq_swap,
    input  logic [4:0]  zq_pu_code,
    input  logic [4:0]  zq_pd_code,
    input  logic        zq_pu_half,
    input  logic        zq_pd_half,
    output logic        zq_pu_p,
    output logic        zq_pu_n,
    output logic        zq_pd_p,
    output logic        zq_pd_n
);
    localparam int TICK_PS = 250;
    localparam int FLIGHT_TICKS = 5;
    localparam int HISTORY = 1024;

    // tables
    real ui_ps, vddq_mv, rzq_ohm, cmp_offset_mv, cmp_sigma_mv, jitter_rms_ps;
    real sampler_offset_ps, iq_error_ps;
    int  seed;
    real skew_ps [8];
    real r_pu [32];
    real r_pd [32];
    real r_pu_half [32];
    real r_pd_half [32];
    bit  measured_half;
    real delay_ps [256];

    // case controls
    bit  mute;
    int  glitch;
    int  strobe_lag;

    function automatic string strip(input string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                                 || text[last] == "\r")) last--;
        return (first > last) ? "" : text.substr(first, last);
    endfunction

    function automatic int open_table(input string path);
        int fd;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "twin: cannot open %s", path);
        return fd;
    endfunction

    // next record of a table, comments and blank lines skipped; "" at the end
    function automatic string next_record(input int fd);
        string line;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line = strip(line);
            if (line.len() == 0 || line[0] == "#") continue;
            return line;
        end
        return "";
    endfunction

    task automatic read_params(input string folder);
        int fd, got;
        string line, name;
        real value;
        bit [12:0] seen;
        string names [13] = '{"ui_ps", "vddq_mv", "rzq_ohm", "cmp_offset_mv", "cmp_sigma_mv",
                              "jitter_rms_ps", "sampler_offset_ps", "iq_error_ps", "seed",
                              "skew_ps_0", "skew_ps_1", "skew_ps_2", "skew_ps_3"};
        bit [3:0] seen_skew;
        seen = '0;
        seen_skew = '0;
        fd = open_table({folder, "/params.txt"});
        forever begin
            line = next_record(fd);
            if (line.len() == 0) break;
            got = $sscanf(line, "%s %f", name, value);
            if (got != 2) $fatal(1, "twin: params.txt: cannot parse '%s'", line);
            case (name)
                "ui_ps":             begin ui_ps = value; seen[0] = 1; end
                "vddq_mv":           begin vddq_mv = value; seen[1] = 1; end
                "rzq_ohm":           begin rzq_ohm = value; seen[2] = 1; end
                "cmp_offset_mv":     begin cmp_offset_mv = value; seen[3] = 1; end
                "cmp_sigma_mv":      begin cmp_sigma_mv = value; seen[4] = 1; end
                "jitter_rms_ps":     begin jitter_rms_ps = value; seen[5] = 1; end
                "sampler_offset_ps": begin sampler_offset_ps = value; seen[6] = 1; end
                "iq_error_ps":       begin iq_error_ps = value; seen[7] = 1; end
                "seed":              begin seed = int'(value); seen[8] = 1; end
                default: begin
                    int k;
                    if ($sscanf(name, "skew_ps_%d", k) == 1 && k >= 0 && k < 8) begin
                        skew_ps[k] = value;
                        if (k < 4) seen[9 + k] = 1;
                        else seen_skew[k - 4] = 1;
                    end
                end
            endcase
        end
        $fclose(fd);
        for (int i = 0; i < 13; i++)
            if (!seen[i]) $fatal(1, "twin: params.txt has no %s", names[i]);
        if (seen_skew != '1) $fatal(1, "twin: params.txt lacks a skew_ps_4 to skew_ps_7");
        if (ui_ps != 2.0 * TICK_PS) $fatal(1, "twin: ui_ps %0.1f, the twin runs at 500", ui_ps);
    endtask

    function automatic int fields(input string text);
        int count;
        bit in_field;
        count = 0;
        in_field = 0;
        for (int k = 0; k < text.len(); k++) begin
            if (text[k] == " " || text[k] == "\t") in_field = 0;
            else if (!in_field) begin
                in_field = 1;
                count++;
            end
        end
        return count;
    endfunction

    // the impedance bench adds the replica with its half select asserted as
    // two more columns; without them the half step is computed from the legs
    task automatic read_legs(input string folder);
        int fd, code, got, columns;
        string line;
        real up, down, up_half, down_half;
        fd = open_table({folder, "/legs.txt"});
        for (int i = 0; i < 32; i++) begin
            line = next_record(fd);
            if (line.len() == 0) $fatal(1, "twin: legs.txt ends at code %0d", i);
            got = fields(line);
            if (got == 3 && $sscanf(line, "%d %f %f", code, up, down) != 3) got = 0;
            if (got == 5 && $sscanf(line, "%d %f %f %f %f", code, up, down, up_half, down_half) != 5) got = 0;
            if ((got != 3 && got != 5) || code != i)
                $fatal(1, "twin: legs.txt: cannot parse '%s' as code %0d", line, i);
            if (i == 0) columns = got;
            else if (got != columns)
                $fatal(1, "twin: legs.txt: code %0d has %0d columns, code 0 has %0d", i, got, columns);
            r_pu[i] = up;
            r_pd[i] = down;
            r_pu_half[i] = up_half;
            r_pd_half[i] = down_half;
        end
        measured_half = (columns == 5);
        line = next_record(fd);
        if (line.len() != 0) $fatal(1, "twin: legs.txt has more than 32 records");
        $fclose(fd);
    endtask

    task automatic read_delay(input string folder);
        int fd, tap, code;
        string line;
        real value;
        fd = open_table({folder, "/delay.txt"});
        for (int i = 0; i < 256; i++) begin
            line = next_record(fd);
            if (line.len() == 0) $fatal(1, "twin: delay.txt ends at record %0d", i);
            if ($sscanf(line, "%d %d %f", tap, code, value) != 3 || tap != i / 64 || code != i % 64)
                $fatal(1, "twin: delay.txt: cannot parse '%s' as coarse %0d fine %0d", line, i / 64, i % 64);
            delay_ps[i] = value;
        end
        line = next_record(fd);
        if (line.len() != 0) $fatal(1, "twin: delay.txt has more than 256 records");
        $fclose(fd);
    endtask

    // seeded draws
    int unsigned state;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return real'(state) / 4294967296.0;
    endfunction

    function automatic real gauss();
        real sum;
        sum = 0.0;
        for (int i = 0; i < 12; i++) sum += uniform();
        return sum - 6.0;
    endfunction

    initial begin
        string folder;
        real value;
        if (!$value$plusargs("tables=%s", folder)) $fatal(1, "twin: no +tables=FOLDER");
        read_params(folder);
        read_legs(folder);
        // a ZQ-only run comes from the impedance bench, which has no delay table
        if (!$test$plusargs("case=zq")) read_delay(folder);
        if ($value$plusargs("rzq=%f", value)) rzq_ohm = value;
        if ($value$plusargs("cmp_offset=%f", value)) cmp_offset_mv = value;
        for (int k = 0; k < 8; k++) begin
            string key;
            key = $sformatf("skew%0d=%%f", k);
            if ($value$plusargs(key, value)) skew_ps[k] = value;
        end
        mute = $test$plusargs("mute");
        if (!$value$plusargs("strobe_lag=%d", strobe_lag)) strobe_lag = 0;
        glitch = 0;
        if ($test$plusargs("glitch_add")) glitch = 1;
        if ($test$plusargs("glitch_drop")) glitch = -1;
        state = (seed == 0) ? 32'h1234_5678 : seed;
    end

    // replica legs; a half step puts one half of the leg at the next code
    function automatic real leg(input real table_ohm [32], input real half_ohm [32],
                                input logic [4:0] code, input logic half);
        real low, high;
        low = table_ohm[code];
        high = (code == 5'd31) ? low : table_ohm[code + 5'd1];
        if (half && measured_half) return half_ohm[code];
        return half ? 2.0 * low * high / (low + high) : low;
    endfunction

    // zq comparators: raw decisions with offset, swap and noise
    initial begin
        zq_pu_p = 0;
        zq_pu_n = 0;
        zq_pd_p = 0;
        zq_pd_n = 0;
    end

    always @(posedge zq_ck) begin
        real up, down, node_pu, node_pd, sign, raw_pu, raw_pd;
        #1000;
        up = leg(r_pu, r_pu_half, zq_pu_code, zq_pu_half);
        node_pu = vddq_mv * rzq_ohm / (rzq_ohm + up);
        down = leg(r_pd, r_pd_half, zq_pd_code, zq_pd_half);
        node_pd = vddq_mv * down / (r_pu[zq_pu_code] + down);
        sign = zq_swap ? -1.0 : 1.0;
        raw_pu = sign * (node_pu - vddq_mv / 2.0) + cmp_offset_mv + cmp_sigma_mv * gauss();
        raw_pd = sign * (node_pd - vddq_mv / 2.0) + cmp_offset_mv + cmp_sigma_mv * gauss();
        if (!mute && zq_ck) begin
            zq_pu_p = raw_pu > 0.0;
            zq_pu_n = !(raw_pu > 0.0);
            zq_pd_p = raw_pd > 0.0;
            zq_pd_n = !(raw_pd > 0.0);
        end
    end

    always @(negedge zq_ck) begin
        #200;
        zq_pu_p = 0;
        zq_pu_n = 0;
        zq_pd_p = 0;
        zq_pd_n = 0;
    end

    // clocks, serialiser, strobe and samplers on a quarter-UI tick
    bit tx_bits [8][HISTORY];
    bit strobe_on [HISTORY];
    bit strobe_i [HISTORY];
    int divider;
    logic [7:0] shift [8];
    longint tick;

    initial begin
        clk = 0;
        tx_ck250 = 0;
        rx_ck250 = 0;
        deser_word = '0;
        divider = 0;
        for (int k = 0; k < 8; k++) shift[k] = '0;
        for (int n = 0; n < HISTORY; n++) begin
            strobe_on[n] = 0;
            strobe_i[n] = 0;
            for (int k = 0; k < 8; k++) tx_bits[k][n] = 0;
        end
        tick = 0;
        forever begin
            #(TICK_PS);
            tick++;
            step();
        end
    end

    function automatic real data_late_ps(input int k);
        int index;
        index = 64 * int'(coarse[2*k +: 2]) + int'(fine[6*k +: 6]);
        return skew_ps[k] + delay_ps[index] + sampler_offset_ps;
    endfunction

    task automatic count_edge(input longint slot, input bit edge_mode);
        begin
            for (int k = 0; k < 8; k++) begin
                real position;
                longint index;
                position = real'(slot) + (edge_mode ? 0.0 : 0.5 + iq_error_ps / ui_ps)
                           - (data_late_ps(k) - jitter_rms_ps * gauss()) / ui_ps;
                index = longint'($floor(position));
                shift[k] = {tx_bits[k][index % HISTORY], shift[k][7:1]};
            end
        end
        divider = (divider + 1) % 8;
        if (divider == 0) begin
            for (int k = 0; k < 8; k++) deser_word[8*k +: 8] = shift[k];
            rx_ck250 = 1;
        end else if (divider == 4) begin
            rx_ck250 = 0;
        end
    endtask

    task automatic step();
        longint slot, word;
        int phase;
        if (tick % 16 == 0) tx_ck250 = 1;
        if (tick % 16 == 8) tx_ck250 = 0;
        if (tick % 32 == 0) clk = 1;
        if (tick % 32 == 16) clk = 0;

        // ser8 takes its word and the retimed strobe controls on the rising edge of
        // ck250; strobe_lag moves the strobe's start by whole bits against the words
        if (tick % 16 == 0) begin
            word = tick / 16;
            for (int i = 0; i < 8; i++) begin
                slot = 8 * (word + 1) + i;
                strobe_on[(slot + strobe_lag) % HISTORY] = strobe_en;
                strobe_i[(slot + strobe_lag) % HISTORY] = strobe_edge;
                for (int k = 0; k < 8; k++) tx_bits[k][slot % HISTORY] = ser_word[8*k + i];
            end
        end

        // I edges on even ticks, Q edges on odd ticks, after the flight time
        if (tick >= FLIGHT_TICKS + 16) begin
            slot = (tick - FLIGHT_TICKS) / 2;
            phase = int'((tick - FLIGHT_TICKS) % 2);
            if (!deser_rst_n) begin
                divider = 0;
                rx_ck250 = 0;
                deser_word = '0;
                for (int k = 0; k < 8; k++) shift[k] = '0;
            end else begin
                // a runt edge added, or an edge lost, where the phase select moves
                if (phase == 0 && strobe_i[slot % HISTORY] != strobe_i[(slot - 1) % HISTORY]) begin
                    if (glitch > 0) count_edge(slot, 1'b1);
                    if (glitch < 0) divider = (divider + 7) % 8;
                end
                if (strobe_on[slot % HISTORY] && (phase == 0) == strobe_i[slot % HISTORY])
                    count_edge(slot, phase == 0);
            end
        end
    endtask
endmodule
