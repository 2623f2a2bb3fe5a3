// idom_block: a small routed block that uses the domino cell idom_ao32_1 beside kit cells.
//
// Clocking (see block/README.md):
//   * every kit flop is clocked on the rising edge of clk;
//   * the domino cells are clocked by dclk = ~clk (one kit inverter, u_dclk);
//   * rising clk: the launch flops change the domino inputs while dclk is low (precharge);
//   * falling clk: dclk rises and the domino cells evaluate during the second half period;
//   * next rising clk: the capture flops sample Y at the end of evaluation, just before the
//     falling dclk precharges Y back to 0.
// The domino cells and the clock inverter are instantiated in this source (not by synthesis).
// The domino cells are kept from the resizer (DONT_USE_CELLS, set_dont_touch in
// block/pre_floorplan.tcl); the clock inverter is not dont_touch, and CTS clones it.
module idom_block (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [14:0] d,
    output wire [2:0]  q
);
  // launch flops: one per domino input
  reg [14:0] d_r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) d_r <= 15'b0;
    else        d_r <= d;

  // domino clock
  wire dclk;
  sg13g2_inv_2 u_dclk (.A(clk), .Y(dclk));

  // three domino AO32 gates: y[i] = dclk & (A1&A2&A3 | B1&B2)
  wire [2:0] y;
  idom_ao32_1 u_ao0 (.A1(d_r[0]), .A2(d_r[1]), .A3(d_r[2]), .B1(d_r[3]), .B2(d_r[4]),
                    .CLK(dclk), .Y(y[0]));
  idom_ao32_1 u_ao1 (.A1(d_r[5]), .A2(d_r[6]), .A3(d_r[7]), .B1(d_r[8]), .B2(d_r[9]),
                    .CLK(dclk), .Y(y[1]));
  idom_ao32_1 u_ao2 (.A1(d_r[10]), .A2(d_r[11]), .A3(d_r[12]), .B1(d_r[13]), .B2(d_r[14]),
                    .CLK(dclk), .Y(y[2]));

  // capture flops: sample y at the rising clk edge (end of the domino evaluation phase)
  reg [2:0] q_r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q_r <= 3'b0;
    else        q_r <= y;
  assign q = q_r;
endmodule
