`timescale 1ps / 1ps

module tb_byte;
    logic         clk, tx_ck250, rx_ck250, rst_n;
    logic         psel, penable, pwrite, pready, pslverr;
    logic [7:0]   paddr;
    logic [31:0]  pwdata, prdata;
    logic [127:0] tx_data, rx_data;
    logic         rx_valid, busy;
    logic [63:0]  ser_word, deser_word;
    logic         deser_rst_n, strobe_en, strobe_edge;
    logic [4:0]   pu_code, pd_code, vref_code, zq_pu_code, zq_pd_code;
    logic [15:0]  coarse;
    logic [47:0]  fine;
    logic         zq_ck, zq_swap, zq_pu_half, zq_pd_half, zq_pu_p, zq_pu_n, zq_pd_p, zq_pd_n;

    runslew_byte dut (.*);

    analog_twin twin (.*);

    int failures = 0;
    string case_name;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("check %s: ok (%s)", name, detail);
        end else begin
            failures++;
            $display("check %s: FAIL (%s)", name, detail);
        end
    endtask

    // apb
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk) #1;
        psel = 1; pwrite = 1; paddr = address; pwdata = data; penable = 0;
        @(posedge clk) #1;
        penable = 1;
        @(posedge clk) #1;
        psel = 0; penable = 0; pwrite = 0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge clk) #1;
        psel = 1; pwrite = 0; paddr = address; penable = 0;
        @(posedge clk) #1;
        penable = 1;
        #1000;
        data = prdata;
        if (pslverr) $fatal(1, "bench: apb error at %h", address);
        @(posedge clk) #1;
        psel = 0; penable = 0;
    endtask

    // run a command and wait for the sequencer, with a watchdog of 400 us
    task automatic command(input logic [31:0] value, output bit finished);
        logic [31:0] status;
        apb_write(8'h00, value);
        finished = 0;
        for (int i = 0; i < 4000; i++) begin
            #100000;
            apb_read(8'h04, status);
            if (!status[0]) begin
                finished = 1;
                break;
            end
        end
    endtask

    // expected zq code: the code on each side of the target, then the half step
    function automatic int nearest_code(input real table_ohm [32], input real target);
        int below;
        real middle;
        below = -1;
        for (int c = 0; c < 32; c++) if (table_ohm[c] > target) below = c;
        if (below < 0) return 0;
        if (below == 31) return 31;
        middle = 2.0 * table_ohm[below] * table_ohm[below + 1] / (table_ohm[below] + table_ohm[below + 1]);
        return (middle > target) ? below + 1 : below;
    endfunction

    // a code whose half step lies within the comparator's band of the target may go either way
    function automatic bit zq_code_ok(input real table_ohm [32], input real target, input int code,
                                      input int spread);
        int want;
        real band_ohm, slope;
        want = nearest_code(table_ohm, target);
        if (code == want) return 1;
        slope = twin.vddq_mv / (4.0 * target);
        band_ohm = (3.0 * twin.cmp_sigma_mv + (spread > 0 ? 0.0 : (twin.cmp_offset_mv < 0 ? -twin.cmp_offset_mv : twin.cmp_offset_mv))) / slope;
        if (spread > 0) return (code - want <= spread && want - code <= spread);
        for (int c = 0; c < 31; c++) begin
            real middle;
            middle = 2.0 * table_ohm[c] * table_ohm[c + 1] / (table_ohm[c] + table_ohm[c + 1]);
            if ((code == c || code == c + 1) && (want == c || want == c + 1)
                && middle - target < band_ohm && target - middle < band_ohm) return 1;
        end
        return 0;
    endfunction

    logic [31:0] word;
    int pu, pd, pu_state, pd_state, cycles;
    int dq_c [8], dq_f [8], dq_s [8], dq_offset [8];
    logic [6:0] offset_centred [8];
    int offset_moves;

    task automatic read_zq();
        apb_read(8'h08, word);
        pu = word[4:0];
        pd = word[12:8];
        apb_read(8'h04, word);
        pu_state = word[2:1];
        pd_state = word[4:3];
    endtask

    task automatic read_dq();
        apb_read(8'h18, word);
        cycles = word;
        for (int k = 0; k < 8; k++) begin
            apb_read(8'h20 + 8'(4 * k), word);
            dq_c[k] = word[1:0];
            dq_f[k] = word[13:8];
            dq_offset[k] = word[22:16];
        end
        apb_read(8'h1c, word);
        for (int k = 0; k < 8; k++) dq_s[k] = word[3*k +: 3];
    endtask

    function automatic int zq_status();
        if (pu_state == 3 || pd_state == 3) return 3;
        return (pu_state != 0) ? pu_state : pd_state;
    endfunction

    task automatic print_zq();
        $display("pu_code = %0d", pu);
        $display("pd_code = %0d", pd);
        $display("zq_status = %0d", zq_status());
    endtask

    task automatic print_dq();
        for (int k = 0; k < 8; k++)
            $display("dq%0d_coarse = %0d, dq%0d_fine = %0d, dq%0d_status = %0d", k, dq_c[k], k, dq_f[k], k, dq_s[k]);
        for (int k = 0; k < 8; k++) $display("dq%0d_offset = %0d", k, dq_offset[k]);
        $display("training_cycles = %0d, training_us = %0.3f", cycles, cycles * 0.008);
    endtask

    function automatic real late_ps(input int k, input int c, input int f);
        return twin.skew_ps[k] + twin.delay_ps[64 * c + f] + twin.sampler_offset_ps;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check_zq(input int spread);
        check("pu_code", zq_code_ok(twin.r_pu, twin.rzq_ohm, pu, spread) && pu_state == 0,
              $sformatf("code %0d status %0d, nearest %0d to %0.1f ohm", pu, pu_state,
                        nearest_code(twin.r_pu, twin.rzq_ohm), twin.rzq_ohm));
        check("pd_code", zq_code_ok(twin.r_pd, twin.r_pu[pu], pd, spread) && pd_state == 0,
              $sformatf("code %0d status %0d, nearest %0d to %0.1f ohm", pd, pd_state,
                        nearest_code(twin.r_pd, twin.r_pu[pu]), twin.r_pu[pu]));
    endtask

    // trained codes: within one fine code of the best in the chosen tap and within
    // the 8 ps that the timing budget gives deskew and training
    task automatic check_dq();
        for (int k = 0; k < 8; k++) begin
            real lowest, highest, residual;
            int best;
            lowest = late_ps(k, 0, 0);
            highest = late_ps(k, 3, 63);
            if (lowest > 0.0) begin
                check($sformatf("dq%0d", k), dq_s[k] == 1 && dq_c[k] == 0 && dq_f[k] == 0,
                      $sformatf("late beyond range by %0.1f ps: status %0d code %0d/%0d", lowest, dq_s[k], dq_c[k], dq_f[k]));
            end else if (highest < 0.0) begin
                check($sformatf("dq%0d", k), dq_s[k] == 2 && dq_c[k] == 3 && dq_f[k] == 63,
                      $sformatf("early beyond range by %0.1f ps: status %0d code %0d/%0d", -highest, dq_s[k], dq_c[k], dq_f[k]));
            end else begin
                best = 0;
                for (int f = 0; f < 64; f++)
                    if (magnitude(late_ps(k, dq_c[k], f)) < magnitude(late_ps(k, dq_c[k], best))) best = f;
                residual = late_ps(k, dq_c[k], dq_f[k]);
                check($sformatf("dq%0d", k),
                      dq_s[k] == 0 && magnitude(residual) <= 8.0 && dq_f[k] - best <= 1 && best - dq_f[k] <= 1,
                      $sformatf("status %0d code %0d/%0d, best fine %0d, residual %0.2f ps", dq_s[k], dq_c[k], dq_f[k], best, residual));
            end
        end
    endtask

    // the bit slip found in centred mode must hold through the edge-aligned step
    always @(posedge strobe_edge) begin
        for (int k = 0; k < 8; k++) offset_centred[k] = dut.sequencer.offsets[7*k +: 7];
    end

    always @(posedge clk) begin
        if (strobe_edge && dut.sequencer.offsets != {offset_centred[7], offset_centred[6], offset_centred[5],
                                                     offset_centred[4], offset_centred[3], offset_centred[2],
                                                     offset_centred[1], offset_centred[0]})
            offset_moves++;
    end

    // core data through the trained byte
    logic [127:0] sent [64];
    task automatic check_data();
        int latency [8];
        for (int k = 0; k < 8; k++) latency[k] = -1;
        apb_write(8'h00, 32'h0);
        for (int t = 0; t < 160; t++) begin
            @(posedge clk) #1;
            for (int i = 63; i > 0; i--) sent[i] = sent[i - 1];
            tx_data = {$urandom, $urandom, $urandom, $urandom};
            sent[0] = tx_data;
            if (t >= 64 && rx_valid) begin
                for (int k = 0; k < 8; k++) begin
                    if (t == 64) begin
                        for (int d = 1; d < 40; d++)
                            if (latency[k] < 0 && rx_data[16*k +: 16] == sent[d][16*k +: 16]) latency[k] = d;
                    end else if (latency[k] > 0 && rx_data[16*k +: 16] != sent[latency[k]][16*k +: 16]) begin
                        latency[k] = 0;
                    end
                end
            end
        end
        for (int k = 0; k < 8; k++)
            if (dq_s[k] == 0)
                check($sformatf("dq%0d_data", k), latency[k] > 0, $sformatf("latency %0d cycles", latency[k]));
    endtask

    task automatic check_prbs();
        for (int mode = 0; mode < 3; mode++) begin
            int total;
            apb_write(8'h00, 32'h10 | (mode << 2));
            repeat (20) @(posedge clk);
            apb_write(8'h00, 32'h30 | (mode << 2));
            repeat (200) @(posedge clk);
            total = 0;
            for (int k = 0; k < 8; k++) begin
                apb_read(8'h60 + 8'(4 * k), word);
                if (dq_s[k] == 0) total += word[15:0];
            end
            check($sformatf("prbs%0d", mode == 0 ? 7 : mode == 1 ? 15 : 31), total == 0,
                  $sformatf("%0d errors in 200 words a DQ", total));
        end
        apb_write(8'h00, 32'h0);
    endtask

    task automatic full_checks();
        check_zq(0);
        check_dq();
        for (int k = 0; k < 8; k++) begin
            apb_read(8'h60 + 8'(4 * k), word);
            if (dq_s[k] == 0) check($sformatf("dq%0d_check", k), word[31:16] == 0, $sformatf("%0d errors", word[31:16]));
        end
        check("bit_slip_held", offset_moves == 0, $sformatf("%0d cycles with a moved slip in edge-aligned mode", offset_moves));
        apb_read(8'h04, word);
        check("fifo", word[6:5] == 0, $sformatf("underflow %0d overflow %0d", word[5], word[6]));
        check_data();
        check_prbs();
    endtask

    initial begin
        bit finished;
        logic [31:0] runs;
        psel = 0; penable = 0; pwrite = 0; paddr = 0; pwdata = 0;
        tx_data = '0;
        offset_moves = 0;
        rst_n = 0;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "bench: no +case=NAME");
        #100000;
        rst_n = 1;
        #50000;

        case (case_name)
            "zq": begin
                command(32'h2, finished);
                if (!finished) $fatal(1, "bench: zq calibration did not finish");
                read_zq();
                print_zq();
            end
            "train": begin
                command(32'h1, finished);
                if (!finished) $fatal(1, "bench: training did not finish");
                read_zq();
                read_dq();
                print_zq();
                print_dq();
            end
            "normal", "glitch_add", "glitch_drop", "edge_realign", "skew_range": begin
                // the strobe line's tie code as its netlist has it, not the design's parameters
                for (int k = 0; k < 8; k++) begin
                    apb_read(8'h40 + 8'(4 * k), word);
                    check($sformatf("dq%0d_override_reset", k),
                          word[0] == 0 && word[9:8] == 2'd1 && word[21:16] == 6'd27,
                          $sformatf("override %0d coarse %0d fine %0d", word[0], word[9:8], word[21:16]));
                end
                command(32'h1, finished);
                check("finished", finished, "training ended");
                read_zq();
                read_dq();
                print_zq();
                print_dq();
                full_checks();
            end
            "zq_range": begin
                twin.rzq_ohm = 2.0 * twin.r_pu[0];
                command(32'h2, finished);
                read_zq();
                print_zq();
                check("pu_low", finished && pu == 0 && pu_state == 1,
                      $sformatf("%0.0f ohm: code %0d status %0d", twin.rzq_ohm, pu, pu_state));
                twin.rzq_ohm = 0.5 * twin.r_pu[31];
                command(32'h2, finished);
                read_zq();
                print_zq();
                check("pu_high", finished && pu == 31 && pu_state == 2,
                      $sformatf("%0.0f ohm: code %0d status %0d", twin.rzq_ohm, pu, pu_state));
            end
            // targets across the trim range, a tenth and nine tenths of the way from
            // one code's leg to the next, so the search must round both ways
            "zq_sweep": begin
                int codes [8] = '{3, 7, 10, 13, 19, 22, 25, 28};
                foreach (codes[i]) begin
                    for (int tenth = 1; tenth <= 9; tenth += 8) begin
                        twin.rzq_ohm = twin.r_pu[codes[i]]
                                     - 0.1 * tenth * (twin.r_pu[codes[i]] - twin.r_pu[codes[i] + 1]);
                        command(32'h2, finished);
                        read_zq();
                        print_zq();
                        check("finished", finished, $sformatf("%0.1f ohm", twin.rzq_ohm));
                        check_zq(0);
                    end
                end
            end
            "zq_mute": begin
                command(32'h1, finished);
                read_zq();
                read_dq();
                print_zq();
                check("zq_timeout", finished && pu == 16 && pd == 16 && pu_state == 3 && pd_state == 3,
                      $sformatf("codes %0d/%0d status %0d/%0d", pu, pd, pu_state, pd_state));
                check_dq();
            end
            "zq_offset": begin
                command(32'h2, finished);
                read_zq();
                print_zq();
                apb_read(8'h0c, runs);
                check_zq(1);
                check("pu_runs", runs[9:5] >= runs[4:0] + 2 || runs[4:0] >= runs[9:5] + 2,
                      $sformatf("swap states ended at %0d and %0d", runs[4:0], runs[9:5]));
                check("pd_runs", runs[19:15] >= runs[14:10] + 2 || runs[14:10] >= runs[19:15] + 2,
                      $sformatf("swap states ended at %0d and %0d", runs[14:10], runs[19:15]));
            end
            default: $fatal(1, "bench: unknown case %s", case_name);
        endcase

        $display("bit_times = %0d", 8 * ($time / 500));
        $display("case_failures = %0d", failures);
        $finish;
    end
endmodule
