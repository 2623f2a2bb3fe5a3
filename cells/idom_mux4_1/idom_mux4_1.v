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
endmodule
