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
endmodule
