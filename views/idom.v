// idom library: Verilog models with timing (written by char/verilog.py).
// Functional parts: cells/<cell>/<cell>.v of idom_ao32_1, idom_mux4_1, idom_xor2_1, idom_dff_1; delays: idom_typ_1p20V_25C.lib.
// idom_ao32_1: footed domino AO32 (functional model).
// CLK low: precharge, Y = 0. CLK high: evaluate, Y = A1&A2&A3 | B1&B2.
// Inputs may only rise while CLK is high (domino rule); the model is the ideal function.
`timescale 1ns/1ps
module idom_ao32_1 (A1, A2, A3, B1, B2, CLK, Y);
  input A1, A2, A3, B1, B2, CLK;
  output Y;
  assign Y = CLK & ((A1 & A2 & A3) | (B1 & B2));
  // delays (ns) from idom_typ_1p20V_25C.lib: table value at input slew 0.3294 ns and load 0.0648 pF
  // (index_1[3], index_2[3], counting from 0).
  // setup/hold: constraint table value at data slew 0.51636 ns and CLK slew 0.51636 ns
  // (index 1 of both, from 0).
  // Data inputs have rise-only arcs: Y falls only through CLK (precharge).
  // Icarus Verilog ignores $setuphold (it warns that timing checks are not supported).
  specify
    (CLK => Y) = (0.2968, 0.6772);
    (posedge A1 => (Y +: A1)) = (0.2914, 0);
    (posedge A2 => (Y +: A2)) = (0.2958, 0);
    (posedge A3 => (Y +: A3)) = (0.2927, 0);
    (posedge B1 => (Y +: B1)) = (0.2638, 0);
    (posedge B2 => (Y +: B2)) = (0.2644, 0);
    $setuphold(negedge CLK, posedge A1, 0.2852, -0.2372);
    $setuphold(negedge CLK, posedge A2, 0.3002, -0.2563);
    $setuphold(negedge CLK, posedge A3, 0.3044, -0.2634);
    $setuphold(negedge CLK, posedge B1, 0.2744, -0.2293);
    $setuphold(negedge CLK, posedge B2, 0.2873, -0.2466);
  endspecify
endmodule

// idom_mux4_1: footed domino one-hot 4:1 mux (functional model).
// CLK low: precharge, Y = 0. CLK high: evaluate, Y = S0&D0 | S1&D1 | S2&D2 | S3&D3.
// The selects are one-hot: with more than one select high during evaluation the model gives
// Y = x (the cell's input rule is broken; electrically the selected data would be ORed).
// Inputs may only rise while CLK is high (domino rule).
`timescale 1ns/1ps
module idom_mux4_1 (D0, D1, D2, D3, S0, S1, S2, S3, CLK, Y);
  input D0, D1, D2, D3, S0, S1, S2, S3, CLK;
  output Y;
  wire multi = (S0 & S1) | (S0 & S2) | (S0 & S3) | (S1 & S2) | (S1 & S3) | (S2 & S3);
  assign Y = CLK ? (multi ? 1'bx : ((S0 & D0) | (S1 & D1) | (S2 & D2) | (S3 & D3))) : 1'b0;
  // delays (ns) from idom_typ_1p20V_25C.lib: table value at input slew 0.3294 ns and load 0.0648 pF
  // (index_1[3], index_2[3], counting from 0).
  // setup/hold: constraint table value at data slew 0.51636 ns and CLK slew 0.51636 ns
  // (index 1 of both, from 0).
  // Data inputs have rise-only arcs: Y falls only through CLK (precharge).
  // Icarus Verilog ignores $setuphold (it warns that timing checks are not supported).
  specify
    (CLK => Y) = (0.2823, 0.7206);
    (posedge D0 => (Y +: D0)) = (0.2753, 0);
    (posedge D1 => (Y +: D1)) = (0.2753, 0);
    (posedge D2 => (Y +: D2)) = (0.2753, 0);
    (posedge D3 => (Y +: D3)) = (0.2753, 0);
    (posedge S0 => (Y +: S0)) = (0.2769, 0);
    (posedge S1 => (Y +: S1)) = (0.2769, 0);
    (posedge S2 => (Y +: S2)) = (0.2769, 0);
    (posedge S3 => (Y +: S3)) = (0.2769, 0);
    $setuphold(negedge CLK, posedge D0, 0.3123, -0.2666);
    $setuphold(negedge CLK, posedge D1, 0.3123, -0.2666);
    $setuphold(negedge CLK, posedge D2, 0.3123, -0.2666);
    $setuphold(negedge CLK, posedge D3, 0.3123, -0.2661);
    $setuphold(negedge CLK, posedge S0, 0.3009, -0.2502);
    $setuphold(negedge CLK, posedge S1, 0.3009, -0.2502);
    $setuphold(negedge CLK, posedge S2, 0.3009, -0.2502);
    $setuphold(negedge CLK, posedge S3, 0.3009, -0.2502);
  endspecify
endmodule

// idom_xor2_1: footed dual-rail domino XOR2 (functional model).
// CLK low: precharge, Y = Y_N = 0. CLK high: evaluate, Y = A^B and Y_N = !(A^B), taken from
// the dual-rail inputs: Y = A&B_N | A_N&B, Y_N = A&B | A_N&B_N.
// The inputs are dual-rail: while CLK is high each pair (A, A_N) and (B, B_N) must be
// complementary (exactly one of the two high); when a pair is not (both low: not yet arrived,
// or both high: broken), the model gives Y = Y_N = x. Inputs may only rise while CLK is high
// (domino rule).
`timescale 1ns/1ps
module idom_xor2_1 (A, A_N, B, B_N, CLK, Y, Y_N);
  input A, A_N, B, B_N, CLK;
  output Y, Y_N;
  wire ok = (A ^ A_N) & (B ^ B_N);
  assign Y = CLK ? (ok === 1'b1 ? ((A & B_N) | (A_N & B)) : 1'bx) : 1'b0;
  assign Y_N = CLK ? (ok === 1'b1 ? ((A & B) | (A_N & B_N)) : 1'bx) : 1'b0;
  // delays (ns) from idom_typ_1p20V_25C.lib: table value at input slew 0.3294 ns and load 0.0648 pF
  // (index_1[3], index_2[3], counting from 0).
  // setup/hold: constraint table value at data slew 0.51636 ns and CLK slew 0.51636 ns
  // (index 1 of both, from 0).
  // Data inputs have rise-only arcs: Y, Y_N fall only through CLK (precharge).
  // Icarus Verilog ignores $setuphold (it warns that timing checks are not supported).
  specify
    (CLK => Y) = (0.2294, 0.7064);
    (posedge A => (Y +: A)) = (0.2133, 0);
    (posedge A_N => (Y +: A_N)) = (0.2135, 0);
    (posedge B => (Y +: B)) = (0.2295, 0);
    (posedge B_N => (Y +: B_N)) = (0.2299, 0);
    (CLK => Y_N) = (0.2280, 0.7037);
    (posedge A => (Y_N +: A)) = (0.2132, 0);
    (posedge A_N => (Y_N +: A_N)) = (0.2122, 0);
    (posedge B => (Y_N +: B)) = (0.2290, 0);
    (posedge B_N => (Y_N +: B_N)) = (0.2285, 0);
    $setuphold(negedge CLK, posedge A, 0.1798, -0.1462);
    $setuphold(negedge CLK, posedge A_N, 0.1793, -0.1446);
    $setuphold(negedge CLK, posedge B, 0.1831, -0.1411);
    $setuphold(negedge CLK, posedge B_N, 0.1833, -0.1406);
  endspecify
endmodule

// idom_dff_1: static rising-edge D flip-flop (model).
// Q takes D at the rising edge of CLK and holds it otherwise, whichever level CLK rests at.
// No reset: Q is x until the first rising edge of CLK with D known.
// x handling: D unknown at a rising edge gives x; an edge from or to x on CLK keeps Q where D
// equals Q (the master and the slave would hold the same value) and gives x otherwise; a
// timing violation (the notifier of the specify block toggles) gives x until the next valid
// rising edge.
// Parts: the functional part (the primitive and the module body up to the specify block) is
// this file's own. The specify block states the arcs and checks (CLK->Q at the rising edge,
// setup/hold of D against it, the clock's high and low widths, each check toggling the
// notifier) with zero values, as the kit's models do for back-annotation. The library view's
// specify block is the flow's: its Verilog writer (char/verilog.py) puts one with the
// Liberty file's values in this block's place (views/idom.v), as for the domino cells.
// Icarus Verilog ignores timing checks ($setuphold, $width), so in Icarus the notifier only
// changes when a testbench drives it.
`timescale 1ns/1ps

primitive idom_dff_1_p (q, d, clk, notifier);
  output q;
  reg q;
  input d, clk, notifier;
  table
  //  d   clk   notifier : q : q+
      0   (01)  ?        : ? : 0;
      1   (01)  ?        : ? : 1;
      0   (0x)  ?        : 0 : 0;
      1   (0x)  ?        : 1 : 1;
      0   (x1)  ?        : 0 : 0;
      1   (x1)  ?        : 1 : 1;
      ?   (?0)  ?        : ? : -;
      ?   (1x)  ?        : ? : -;
      *   ?     ?        : ? : -;
      ?   ?     *        : ? : x;
  endtable
endprimitive

`celldefine
module idom_dff_1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg notifier;
  wire q;
  idom_dff_1_p state (q, D, CLK, notifier);
  buf (Q, q);
  // arcs and checks (values 0: see the head of this file)
  // delays (ns) from idom_typ_1p20V_25C.lib: table value at input slew 0.3294 ns and load 0.0648 pF
  // (index_1[3], index_2[3], counting from 0).
  // setup/hold: constraint table value at data slew 0.51636 ns and CLK slew 0.51636 ns
  // (index 1 of both, from 0); widths: min_pulse_width at CLK slew 0.51636 ns (index 1).
  // Icarus Verilog ignores $setuphold and $width (it warns that timing checks are not supported).
  specify
    (posedge CLK => (Q +: D)) = (0.4228, 0.3641);
    $setuphold(posedge CLK, posedge D, 0.0310, 0.1832, notifier);
    $setuphold(posedge CLK, negedge D, 0.1456, 0.0642, notifier);
    $width(posedge CLK, 0.8606, 0, notifier);
    $width(negedge CLK, 0.8606, 0, notifier);
  endspecify
endmodule
`endcelldefine
