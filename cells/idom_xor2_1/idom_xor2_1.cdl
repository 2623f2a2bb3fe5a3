* idom_xor2_1: footed dual-rail domino XOR2 with a dynamic cascode (DCVS) evaluation tree,
* Y = CLK & (A&B_N | A_N&B) (A xor B), Y_N = CLK & (A&B | A_N&B_N) (A xnor B), drive 1.
* Inputs are dual-rail domino signals: low in precharge, one of each pair (A/A_N, B/B_N) rises
* in evaluation. Written from the circuit (see cell.yaml); never extracted from layout.
* Nodes: DYN and DYN_N the two dynamic nodes (Y = not DYN, Y_N = not DYN_N), NA and NAN the
* nodes above the two shared A-level devices, FOOT the foot node.
.SUBCKT idom_xor2_1 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* rail Y: clocked precharge PMOS, weak keeper gated by Y, static output inverter (high-skew)
MPpre DYN CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
MPout Y DYN VDD VDD sg13_lv_pmos m=1 w=2.97u l=130.00n ng=3
MNout Y DYN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* rail Y_N: the same for DYN_N
MPpreN DYN_N CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPkeepN DYN_N Y_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
MPoutN Y_N DYN_N VDD VDD sg13_lv_pmos m=1 w=2.97u l=130.00n ng=3
MNoutN Y_N DYN_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* NMOS cascode evaluation tree: the A-level devices are shared by both rails
MNa NA A FOOT VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
MNan NAN A_N FOOT VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
* B level: A&B_N and A_N&B discharge DYN, A&B and A_N&B_N discharge DYN_N
MNt1 DYN B_N NA VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNt2 DYN B NAN VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNf1 DYN_N B NA VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNf2 DYN_N B_N NAN VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* clocked NMOS foot, shared by both rails
MNfoot FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
.ENDS
