// The project's always-on design (issue 12 item 1): a wake-up timer of the sensor chip's always-on
// domain, written here. Its registers are the seven register kinds Utflip characterises, instanced
// by name so that each kind appears (synthesis would pick other drive strengths); the logic between
// them is RTL that Yosys maps onto sky130_fd_sc_hd (utflip/flow/synth_aon.ys):
// - cfg_en (dfxtp_1) and the 8-bit compare value cmp (edfxtp_1, loaded when wr is high) set by a
//   host write;
// - an 8-bit counter cnt (dfrtp_2, reset by rst_n) counting on a clock gated by cfg_en (dlclkp_1);
// - wake (dfxtp_4, a strong output) set when cnt reaches cmp, cleared by ack;
// - a status bit stat (sdfxtp_1, on the scan chain scan_in -> scan_out when scan_en) holding
//   whether a wake was missed (wake still high at the next match);
// - a snapshot latch snap (dlxbn_1, transparent while snap_n is low) of the counter's low nibble.
module aon_timer (
    input wire clk,
    input wire rst_n,
    input wire wr,
    input wire en_in,
    input wire [7:0] cmp_in,
    input wire ack,
    input wire snap_n,
    input wire scan_en,
    input wire scan_in,
    output wire wake,
    output wire scan_out,
    output wire [3:0] snap
);
    wire cfg_en, gclk, match, missed_next, wake_next;
    wire [7:0] cmp, cnt, cnt_next, cmp_next;

    sky130_fd_sc_hd__dfxtp_1 r_en (.CLK(clk), .D(wr ? en_in : cfg_en), .Q(cfg_en));

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_cmp
            sky130_fd_sc_hd__edfxtp_1 r_cmp (.CLK(clk), .D(cmp_in[i]), .DE(wr), .Q(cmp[i]));
        end
    endgenerate

    sky130_fd_sc_hd__dlclkp_1 cg (.CLK(clk), .GATE(cfg_en & ~match), .GCLK(gclk));

    assign cnt_next = cnt + 8'd1;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_cnt
            sky130_fd_sc_hd__dfrtp_2 r_cnt (.CLK(gclk), .D(cnt_next[i]), .RESET_B(rst_n), .Q(cnt[i]));
        end
    endgenerate

    assign match = cfg_en & (cnt == cmp);
    assign wake_next = (wake & ~ack) | match;
    sky130_fd_sc_hd__dfxtp_4 r_wake (.CLK(clk), .D(wake_next), .Q(wake));

    assign missed_next = (match & wake & ~ack) | (scan_out & ~ack);
    sky130_fd_sc_hd__sdfxtp_1 r_stat (.CLK(clk), .D(missed_next), .SCD(scan_in), .SCE(scan_en), .Q(scan_out));

    generate
        for (i = 0; i < 4; i = i + 1) begin : g_snap
            sky130_fd_sc_hd__dlxbn_1 r_snap (.GATE_N(snap_n), .D(cnt[i] ^ cnt[i + 4]), .Q(snap[i]), .Q_N());
        end
    endgenerate
endmodule
