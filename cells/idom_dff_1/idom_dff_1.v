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
  specify
    (posedge CLK => (Q : D)) = (0, 0);
    $setuphold(posedge CLK, posedge D, 0, 0, notifier);
    $setuphold(posedge CLK, negedge D, 0, 0, notifier);
    $width(posedge CLK, 0, 0, notifier);
    $width(negedge CLK, 0, 0, notifier);
  endspecify
endmodule
`endcelldefine
