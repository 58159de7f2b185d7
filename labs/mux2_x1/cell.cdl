* swarl_mux2_x1: Y = S ? A1 : A0. Hand-written reference schematic.
* Static CMOS, 12 transistors: Sb = !S (inverter), m = !(A0.Sb + A1.S) (AOI22), Y = !m (inverter).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_mux2_x1 A0 A1 S Y VDD VSS VPB VNB
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B VPB:B VNB:B
* select inverter
MP0 Sb S  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 Sb S  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* AOI22 pull-up: (A1 || S) from VDD to x, then (A0 || Sb) from x to m
MP1 m  A0 x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 m  Sb x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 x  A1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 x  S  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* AOI22 pull-down: the stacks m - A0 - c - Sb - VSS and m - A1 - d - S - VSS
MN1 m  A0 c   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 c  Sb VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 m  A1 d   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 d  S  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP5 Y  m  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 Y  m  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
