// idom_block: a small routed block that uses every cell of the library beside kit cells: three
// domino AO32 gates (idom_ao32_1), one domino one-hot 4:1 mux (idom_mux4_1) and one dual-rail
// domino XOR2 (idom_xor2_1).
//
// Clocking (see block/README.md):
//   * every flop (the idom_dff_1 launch and capture flops, the kit flops of cnt and sel_r) is
//     clocked on the rising edge of clk;
//   * the domino cells are clocked by dclk = ~clk (one kit inverter, u_dclk);
//   * rising clk: the launch flops change the domino inputs while dclk is low (precharge);
//   * falling clk: dclk rises and the domino cells evaluate during the second half period;
//   * next rising clk: the capture flops sample Y (and Y_N) at the end of evaluation, just
//     before the falling dclk precharges them back to 0.
// The mux's selects are one-hot by construction: a registered decode of a 2-bit counter
// (sel_r = 1 << cnt of the last cycle; both reset, sel_r to 0001 = the decode of cnt's reset
// value 00), so exactly one select is high in every cycle, reset included.
// The XOR's dual-rail inputs are complementary static signals: A from a launch flop, A_N from a
// kit inverter (u_xinv_a) of that flop's output (likewise B, B_N); they change only at the rising
// clk (precharge) and are settled before dclk rises, so exactly one of each pair is high during
// every evaluation (a first-stage dual-rail gate).
// The launch and capture registers are the library's retiming flop idom_dff_1 (no reset; they
// hold data, not control); the counter cnt and the select register sel_r are kit flops with
// reset (synthesised), because the mux's one-hot rule needs them reset.
// The domino cells, the idom_dff_1 flops and the kit inverters are instantiated in this source
// (not by synthesis). The library's cells are kept from the resizer (DONT_USE_CELLS,
// set_dont_touch in block/pre_floorplan.tcl); the kit inverters are not dont_touch, and CTS
// clones u_dclk.
module idom_block (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [20:0] d,
    output wire [5:0]  q
);
  // launch flops: one per domino data input (d_r[14:0]: the AO32s, d_r[18:15]: the mux data,
  // d_r[20:19]: the XOR's A and B, whose complements come from kit inverters below). They are
  // the library's retiming flop idom_dff_1, instantiated here (u_dr0..u_dr20): rising clk, no
  // reset. They hold data, not control: whatever they hold after a reset is a data word that
  // the domino cells evaluate and the capture flops sample like any other, and no input rule
  // of a domino cell depends on it (the XOR's pairs are a flop and its inverse in every state).
  wire [20:0] d_r;
  idom_dff_1 u_dr0 (.D(d[0]), .CLK(clk), .Q(d_r[0]));
  idom_dff_1 u_dr1 (.D(d[1]), .CLK(clk), .Q(d_r[1]));
  idom_dff_1 u_dr2 (.D(d[2]), .CLK(clk), .Q(d_r[2]));
  idom_dff_1 u_dr3 (.D(d[3]), .CLK(clk), .Q(d_r[3]));
  idom_dff_1 u_dr4 (.D(d[4]), .CLK(clk), .Q(d_r[4]));
  idom_dff_1 u_dr5 (.D(d[5]), .CLK(clk), .Q(d_r[5]));
  idom_dff_1 u_dr6 (.D(d[6]), .CLK(clk), .Q(d_r[6]));
  idom_dff_1 u_dr7 (.D(d[7]), .CLK(clk), .Q(d_r[7]));
  idom_dff_1 u_dr8 (.D(d[8]), .CLK(clk), .Q(d_r[8]));
  idom_dff_1 u_dr9 (.D(d[9]), .CLK(clk), .Q(d_r[9]));
  idom_dff_1 u_dr10 (.D(d[10]), .CLK(clk), .Q(d_r[10]));
  idom_dff_1 u_dr11 (.D(d[11]), .CLK(clk), .Q(d_r[11]));
  idom_dff_1 u_dr12 (.D(d[12]), .CLK(clk), .Q(d_r[12]));
  idom_dff_1 u_dr13 (.D(d[13]), .CLK(clk), .Q(d_r[13]));
  idom_dff_1 u_dr14 (.D(d[14]), .CLK(clk), .Q(d_r[14]));
  idom_dff_1 u_dr15 (.D(d[15]), .CLK(clk), .Q(d_r[15]));
  idom_dff_1 u_dr16 (.D(d[16]), .CLK(clk), .Q(d_r[16]));
  idom_dff_1 u_dr17 (.D(d[17]), .CLK(clk), .Q(d_r[17]));
  idom_dff_1 u_dr18 (.D(d[18]), .CLK(clk), .Q(d_r[18]));
  idom_dff_1 u_dr19 (.D(d[19]), .CLK(clk), .Q(d_r[19]));
  idom_dff_1 u_dr20 (.D(d[20]), .CLK(clk), .Q(d_r[20]));

  // one-hot selects of the mux: a 2-bit counter and the registered decode of it. Every value of
  // cnt decodes to exactly one high bit; the decode is registered, so the selects change only
  // at the rising clk (precharge), all four at once from kit flops, with no decode glitch.
  // cnt and sel_r stay kit flops with an asynchronous reset (synthesised from these always
  // blocks), not idom_dff_1, which has no reset: the mux's one-hot rule needs sel_r at 0001
  // from the reset on, so these control registers must be reset.
  reg [1:0] cnt;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) cnt <= 2'd0;
    else        cnt <= cnt + 2'd1;
  reg [3:0] sel_r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) sel_r <= 4'b0001;
    else        sel_r <= 4'b0001 << cnt;

  // domino clock
  wire dclk;
  sg13g2_inv_2 u_dclk (.A(clk), .Y(dclk));

  // three domino AO32 gates: y[i] = dclk & (A1&A2&A3 | B1&B2)
  wire [5:0] y;
  idom_ao32_1 u_ao0 (.A1(d_r[0]), .A2(d_r[1]), .A3(d_r[2]), .B1(d_r[3]), .B2(d_r[4]),
                    .CLK(dclk), .Y(y[0]));
  idom_ao32_1 u_ao1 (.A1(d_r[5]), .A2(d_r[6]), .A3(d_r[7]), .B1(d_r[8]), .B2(d_r[9]),
                    .CLK(dclk), .Y(y[1]));
  idom_ao32_1 u_ao2 (.A1(d_r[10]), .A2(d_r[11]), .A3(d_r[12]), .B1(d_r[13]), .B2(d_r[14]),
                    .CLK(dclk), .Y(y[2]));

  // domino one-hot 4:1 mux: y[3] = dclk & (S0&D0 | S1&D1 | S2&D2 | S3&D3)
  idom_mux4_1 u_mux0 (.D0(d_r[15]), .D1(d_r[16]), .D2(d_r[17]), .D3(d_r[18]),
                      .S0(sel_r[0]), .S1(sel_r[1]), .S2(sel_r[2]), .S3(sel_r[3]),
                      .CLK(dclk), .Y(y[3]));

  // dual-rail domino XOR2: y[4] = dclk & (A ^ B), y[5] = dclk & !(A ^ B). Each input pair is a
  // launch flop's output and a kit inverter of it: complementary static signals that change
  // only at the rising clk (precharge) and are settled when dclk rises, so exactly one of each
  // pair is high during evaluation.
  wire xa_n, xb_n;
  sg13g2_inv_1 u_xinv_a (.A(d_r[19]), .Y(xa_n));
  sg13g2_inv_1 u_xinv_b (.A(d_r[20]), .Y(xb_n));
  idom_xor2_1 u_xor0 (.A(d_r[19]), .A_N(xa_n), .B(d_r[20]), .B_N(xb_n),
                      .CLK(dclk), .Y(y[4]), .Y_N(y[5]));

  // capture flops: sample y at the rising clk edge (end of the domino evaluation phase); both
  // outputs of the XOR are captured, so both rails are timed and routed. They are idom_dff_1
  // (u_qr0..u_qr5), rising clk, no reset: they hold data (the domino outputs), not control.
  wire [5:0] q_r;
  idom_dff_1 u_qr0 (.D(y[0]), .CLK(clk), .Q(q_r[0]));
  idom_dff_1 u_qr1 (.D(y[1]), .CLK(clk), .Q(q_r[1]));
  idom_dff_1 u_qr2 (.D(y[2]), .CLK(clk), .Q(q_r[2]));
  idom_dff_1 u_qr3 (.D(y[3]), .CLK(clk), .Q(q_r[3]));
  idom_dff_1 u_qr4 (.D(y[4]), .CLK(clk), .Q(q_r[4]));
  idom_dff_1 u_qr5 (.D(y[5]), .CLK(clk), .Q(q_r[5]));
  assign q = q_r;
endmodule
