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
