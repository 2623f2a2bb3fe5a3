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
