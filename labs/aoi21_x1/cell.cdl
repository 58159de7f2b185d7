* swarl_aoi21_x1: Y = !((A1 & A2) | B1). Hand-written reference schematic.
* Static CMOS AOI21, 6 transistors: the pull-down is B1 beside the stack A1-A2, the pull-up its dual.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_aoi21_x1 A1 A2 B1 Y VDD VSS VPB VNB
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B VPB:B VNB:B
* pull-up: (A1 || A2) from VDD to x, then B1 from x to Y
MP0 x  A1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 x  A2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 Y  B1 x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: B1 alone, and the stack Y - A1 - n - A2 - VSS
MN0 Y  B1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 Y  A1 n   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 n  A2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
