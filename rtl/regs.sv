module regs #(
    // override codes start at the strobe line's tie code
    parameter logic [1:0]  TIE_COARSE = 2'd1,
    parameter logic [5:0]  TIE_FINE = 6'd27
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]  pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,
    output logic         train_start,
    output logic         zq_start,
    output logic [1:0]   prbs_mode,
    output logic         prbs_enable,
    output logic         check_enable,
    output logic         zq_override,
    output logic [4:0]   pu_override,
    output logic [4:0]   pd_override,
    output logic [4:0]   vref_code,
    output logic [7:0]   dq_override,
    output logic [15:0]  coarse_override,
    output logic [47:0]  fine_override,
    input  logic         busy,
    input  logic         underflow,
    input  logic         overflow,
    input  logic [4:0]   pu_code,
    input  logic [4:0]   pd_code,
    input  logic [1:0]   pu_status,
    input  logic [1:0]   pd_status,
    input  logic [19:0]  zq_run_codes,
    input  logic [31:0]  cycles,
    input  logic [23:0]  dq_status,
    input  logic [15:0]  coarse,
    input  logic [47:0]  fine,
    input  logic [55:0]  offsets,
    input  logic [127:0] prbs_errors,
    input  logic [127:0] check_errors
);
    logic write, known;
    assign write = psel && penable && pwrite;
    assign pready = 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_start <= 1'b0;
            zq_start <= 1'b0;
            prbs_mode <= 2'd0;
            prbs_enable <= 1'b0;
            check_enable <= 1'b0;
            zq_override <= 1'b0;
            pu_override <= 5'd16;
            pd_override <= 5'd16;
            // 0.75 VDDQ, the middle of the receive levels over the channel's
            // resistance at the nominal trim; the host sets the code from the pad levels
            vref_code <= 5'd20;
            dq_override <= '0;
            coarse_override <= {8{TIE_COARSE}};
            fine_override <= {8{TIE_FINE}};
        end else begin
            train_start <= 1'b0;
            zq_start <= 1'b0;
            if (write) begin
                case (paddr)
                    8'h00: begin
                        train_start <= pwdata[0];
                        zq_start <= pwdata[1];
                        prbs_mode <= pwdata[3:2];
                        prbs_enable <= pwdata[4];
                        check_enable <= pwdata[5];
                    end
                    8'h10: begin
                        zq_override <= pwdata[0];
                        pu_override <= pwdata[12:8];
                        pd_override <= pwdata[20:16];
                    end
                    8'h14: vref_code <= pwdata[4:0];
                    default: begin
                        if (paddr[7:5] == 3'b010 && paddr[1:0] == 2'b00) begin
                            dq_override[paddr[4:2]] <= pwdata[0];
                            coarse_override[2*paddr[4:2] +: 2] <= pwdata[9:8];
                            fine_override[6*paddr[4:2] +: 6] <= pwdata[21:16];
                        end
                    end
                endcase
            end
        end
    end

    logic [2:0] k;
    logic [2:0] page;
    logic       unaligned;
    assign k = paddr[4:2];
    assign page = paddr[7:5];
    assign unaligned = paddr[1:0] != 2'b00;

    always_comb begin
        prdata = '0;
        known = 1'b1;
        case (paddr)
            8'h00: prdata = {26'd0, check_enable, prbs_enable, prbs_mode, 2'd0};
            8'h04: prdata = {25'd0, overflow, underflow, pd_status, pu_status, busy};
            8'h08: prdata = {19'd0, pd_code, 3'd0, pu_code};
            8'h0c: prdata = {12'd0, zq_run_codes};
            8'h10: prdata = {11'd0, pd_override, 3'd0, pu_override, 7'd0, zq_override};
            8'h14: prdata = {27'd0, vref_code};
            8'h18: prdata = cycles;
            8'h1c: prdata = {8'd0, dq_status};
            default: begin
                if (unaligned) known = 1'b0;
                else case (page)
                    3'b001: prdata = {9'd0, offsets[7*k +: 7], 2'd0, fine[6*k +: 6], 6'd0, coarse[2*k +: 2]};
                    3'b010: prdata = {10'd0, fine_override[6*k +: 6], 6'd0, coarse_override[2*k +: 2],
                                      7'd0, dq_override[k]};
                    3'b011: prdata = {check_errors[16*k +: 16], prbs_errors[16*k +: 16]};
                    default: known = 1'b0;
                endcase
            end
        endcase
    end

    assign pslverr = psel && penable && !known;
endmodule
