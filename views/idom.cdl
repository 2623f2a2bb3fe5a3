* idom: hand-written schematics of every cell (cells/<cell>/<cell>.cdl), in cell order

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

* idom_endcap: end-cap of a slice row: the row's ntap1 (VDD to the NWell body VPB) and ptap1
* (VSS to the substrate body VNB). Written from the circuit (see cell.yaml); never extracted
* from layout. Each tap is 0.96 um x 0.30 um of Activ (two sites of the tap strip under its
* rail); the kit's LVS compares the taps' area and perimeter, computed from w and l.
.SUBCKT idom_endcap VDD VSS VPB VNB
*.PININFO VDD:B VSS:B VPB:B VNB:B
* n-tap in the NWell, marked by the text `well`: tie VDD, well VPB
RNTAP VDD VPB ntap1 w=0.96u l=0.30u
* p-tap under the Substrate marker with the text `sub!`: tie VSS, substrate VNB
RPTAP VSS VNB ptap1 w=0.96u l=0.30u
.ENDS

* idom_dff_1: static rising-edge D flip-flop, Q = D at the rising edge of CLK, drive 1.
* Written from the circuit (see cell.yaml); never extracted from layout.
* Transmission-gate master-slave with a local two-inverter clock buffer and clocked-inverter
* (C2MOS) feedback in both latches; no reset.
* Nodes: CLKB = !CLK and CLKBB = !CLKB (local clock); ML master storage node, MLB = !ML;
* SL slave storage node, SLB = !SL; Q = !SL; MFP/MFN and SFP/SFN the PMOS and NMOS inner nodes of the
* master's and the slave's feedback tristate.
.SUBCKT idom_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* local clock buffer: CLKB = !CLK, CLKBB = !CLKB
MNck1 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MPck1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNck2 CLKBB CLKB VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MPck2 CLKBB CLKB VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* master transmission gate, on while CLK = 0 (NMOS gate CLKB, PMOS gate CLKBB)
MNt1 ML CLKB D VSS sg13_lv_nmos m=1 w=490.00n l=130.00n ng=1
MPt1 ML CLKBB D VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=1
* master inverter
MNm MLB ML VSS VSS sg13_lv_nmos m=1 w=490.00n l=130.00n ng=1
MPm MLB ML VDD VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=1
* master feedback tristate: ML = !MLB while CLK = 1
MPf1a MFP MLB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPf1b ML CLKB MFP VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNf1b ML CLKBB MFN VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNf1a MFN MLB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* slave transmission gate, on while CLK = 1 (NMOS gate CLKBB, PMOS gate CLKB)
MNt2 SL CLKBB MLB VSS sg13_lv_nmos m=1 w=490.00n l=130.00n ng=1
MPt2 SL CLKB MLB VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=1
* slave inverter
MNs SLB SL VSS VSS sg13_lv_nmos m=1 w=490.00n l=130.00n ng=1
MPs SLB SL VDD VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=1
* slave feedback tristate: SL = !SLB while CLK = 0
MPf2a SFP SLB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPf2b SL CLKBB SFP VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNf2b SL CLKB SFN VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNf2a SFN SLB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverter: Q = !SL
MNq Q SL VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPq Q SL VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
.ENDS
