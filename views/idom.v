// idom library: Verilog models with timing (written by char/verilog.py).
// Functional parts: cells/<cell>/<cell>.v of idom_ao32_1; delays: idom_typ_1p20V_25C.lib.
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
    (CLK => Y) = (0.4999, 0.3428);
    (posedge A1 => (Y +: A1)) = (0.4973, 0);
    (posedge A2 => (Y +: A2)) = (0.4986, 0);
    (posedge A3 => (Y +: A3)) = (0.4933, 0);
    (posedge B1 => (Y +: B1)) = (0.4540, 0);
    (posedge B2 => (Y +: B2)) = (0.4511, 0);
    $setuphold(negedge CLK, posedge A1, 0.4068, -0.3616);
    $setuphold(negedge CLK, posedge A2, 0.4100, -0.3675);
    $setuphold(negedge CLK, posedge A3, 0.4032, -0.3627);
    $setuphold(negedge CLK, posedge B1, 0.3804, -0.3400);
    $setuphold(negedge CLK, posedge B2, 0.3825, -0.3443);
  endspecify
endmodule
