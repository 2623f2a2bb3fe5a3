* gen_s321: generator test case, footed domino AO321,
* Z = CK & (E0&E1&E2 | G0&G1 | H0), L 0.15 um, Wn 0.80 um, Wp 1.10 um, keeper 0.35/0.60 um.
* Written from the circuit of cell.yaml; never extracted from layout.
* Nodes: dn dynamic node, me0/me1 and mg inner nodes of the stacks, ft foot node.
.SUBCKT gen_s321 E0 E1 E2 G0 G1 H0 CK Z VDD VSS
*.PININFO E0:I E1:I E2:I G0:I G1:I H0:I CK:I Z:O VDD:B VSS:B
Mpc dn CK VDD VDD sg13_lv_pmos m=1 w=1.10u l=150.00n ng=1
Mkp dn Z VDD VDD sg13_lv_pmos m=1 w=350.00n l=600.00n ng=1
Me0 dn E0 me0 VSS sg13_lv_nmos m=1 w=800.00n l=150.00n ng=1
Me1 me0 E1 me1 VSS sg13_lv_nmos m=1 w=800.00n l=150.00n ng=1
Me2 me1 E2 ft VSS sg13_lv_nmos m=1 w=800.00n l=150.00n ng=1
Mg0 dn G0 mg VSS sg13_lv_nmos m=1 w=800.00n l=150.00n ng=1
Mg1 mg G1 ft VSS sg13_lv_nmos m=1 w=800.00n l=150.00n ng=1
Mh0 dn H0 ft VSS sg13_lv_nmos m=1 w=800.00n l=150.00n ng=1
Mft ft CK VSS VSS sg13_lv_nmos m=1 w=640.00n l=150.00n ng=1
Mpo Z dn VDD VDD sg13_lv_pmos m=1 w=2.70u l=150.00n ng=3
Mno Z dn VSS VSS sg13_lv_nmos m=1 w=500.00n l=150.00n ng=1
.ENDS
