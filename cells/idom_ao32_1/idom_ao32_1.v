// idom_ao32_1: footed domino AO32 (functional model).
// CLK low: precharge, Y = 0. CLK high: evaluate, Y = A1&A2&A3 | B1&B2.
// Inputs may only rise while CLK is high (domino rule); the model is the ideal function.
`timescale 1ns/1ps
module idom_ao32_1 (A1, A2, A3, B1, B2, CLK, Y);
  input A1, A2, A3, B1, B2, CLK;
  output Y;
  assign Y = CLK & ((A1 & A2 & A3) | (B1 & B2));
endmodule
