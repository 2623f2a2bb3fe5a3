* idom_ao32_1: footed domino AO32, Y = CLK & (A1&A2&A3 | B1&B2), drive 1.
* Written from the circuit (see cell.yaml); never extracted from layout.
* Nodes: DYN dynamic node, n1/n2 inner nodes of the A stack, n3 inner node of the B stack,
* FOOT foot node shared by both stacks.
.SUBCKT idom_ao32_1 A1 A2 A3 B1 B2 CLK Y VDD VSS
*.PININFO A1:I A2:I A3:I B1:I B2:I CLK:I Y:O VDD:B VSS:B
* clocked precharge PMOS
MPpre DYN CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* weak keeper PMOS, gated by the output
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
* NMOS evaluation tree: A1-A2-A3 stack and B1-B2 stack from DYN to the foot node FOOT
MNa1 DYN A1 n1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNa2 n1 A2 n2 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNa3 n2 A3 FOOT VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNb1 DYN B1 n3 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNb2 n3 B2 FOOT VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* clocked NMOS foot
MNfoot FOOT CLK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* static output inverter, high-skew: three PMOS fingers, the least NMOS
MPout Y DYN VDD VDD sg13_lv_pmos m=1 w=2.97u l=130.00n ng=3
MNout Y DYN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
