* idom_mux4_1: footed domino one-hot 4:1 mux, Y = CLK & (S0&D0 | S1&D1 | S2&D2 | S3&D3),
* selects one-hot (at most one high in evaluation), drive 1.
* Written from the circuit (see cell.yaml); never extracted from layout.
* Nodes: DYN dynamic node, n0..n3 inner nodes of the four stacks (select on top, next to DYN),
* FOOT foot node shared by the four stacks.
.SUBCKT idom_mux4_1 D0 D1 D2 D3 S0 S1 S2 S3 CLK Y VDD VSS
*.PININFO D0:I D1:I D2:I D3:I S0:I S1:I S2:I S3:I CLK:I Y:O VDD:B VSS:B
* clocked precharge PMOS
MPpre DYN CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* weak keeper PMOS, gated by the output
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
* NMOS evaluation tree: four stacks select-data from DYN to the foot node FOOT
MNs0 DYN S0 n0 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNd0 n0 D0 FOOT VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNs1 DYN S1 n1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNd1 n1 D1 FOOT VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNs2 DYN S2 n2 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNd2 n2 D2 FOOT VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNs3 DYN S3 n3 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNd3 n3 D3 FOOT VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* clocked NMOS foot
MNfoot FOOT CLK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* static output inverter, high-skew: four PMOS fingers, the least NMOS
MPout Y DYN VDD VDD sg13_lv_pmos m=1 w=3.96u l=130.00n ng=4
MNout Y DYN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
