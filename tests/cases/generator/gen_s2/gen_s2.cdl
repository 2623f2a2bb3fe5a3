* gen_s2: generator test case, footed domino AND2, Z = CK & D0 & D1,
* L 0.20 um, Wn 0.96 um, Wp 0.99 um, keeper 0.30/0.13 um.
* Written from the circuit of cell.yaml; never extracted from layout.
* Nodes: dn dynamic node, m0 inner node of the stack, ft foot node.
.SUBCKT gen_s2 D0 D1 CK Z VDD VSS
*.PININFO D0:I D1:I CK:I Z:O VDD:B VSS:B
Mpc dn CK VDD VDD sg13_lv_pmos m=1 w=990.00n l=200.00n ng=1
Mkp dn Z VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
Md0 dn D0 m0 VSS sg13_lv_nmos m=1 w=960.00n l=200.00n ng=1
Md1 m0 D1 ft VSS sg13_lv_nmos m=1 w=960.00n l=200.00n ng=1
Mft ft CK VSS VSS sg13_lv_nmos m=1 w=960.00n l=200.00n ng=1
Mpo Z dn VDD VDD sg13_lv_pmos m=1 w=3.96u l=200.00n ng=4
Mno Z dn VSS VSS sg13_lv_nmos m=1 w=960.00n l=200.00n ng=1
.ENDS
