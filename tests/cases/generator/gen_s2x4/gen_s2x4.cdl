* gen_s2x4: generator test case, footed domino AO2222,
* Z = CK & (P0&P1 | Q0&Q1 | R0&R1 | S0&S1).
* Written from the circuit of cell.yaml; never extracted from layout.
* Nodes: dn dynamic node, mp/mq/mr/ms inner nodes of the stacks, ft foot node.
.SUBCKT gen_s2x4 P0 P1 Q0 Q1 R0 R1 S0 S1 CK Z VDD VSS
*.PININFO P0:I P1:I Q0:I Q1:I R0:I R1:I S0:I S1:I CK:I Z:O VDD:B VSS:B
Mpc dn CK VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
Mkp dn Z VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
Mp0 dn P0 mp VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Mp1 mp P1 ft VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Mq0 dn Q0 mq VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Mq1 mq Q1 ft VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Mr0 dn R0 mr VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Mr1 mr R1 ft VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Ms0 dn S0 ms VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Ms1 ms S1 ft VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
Mft ft CK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
Mpo Z dn VDD VDD sg13_lv_pmos m=1 w=1.98u l=130.00n ng=2
Mno Z dn VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
