* swarl_oai21_x1: Y = !((A1 | A2) & B1). Hand-written reference schematic.
* Static CMOS OAI21, 6 transistors: the pull-up is B1 beside the stack A1-A2, the pull-down its dual.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_oai21_x1 A1 A2 B1 Y VDD VSS VPB VNB
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B VPB:B VNB:B
* pull-up: B1 alone, and the stack VDD - A1 - p - A2 - Y
MP0 p  A1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 Y  A2 p   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 Y  B1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: (A1 || A2) from VSS to n, then B1 from n to Y
MN0 n  A1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n  A2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 Y  B1 n   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
