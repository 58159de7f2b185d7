* swarl_xor2_x1: Y = A xor B. Hand-written reference schematic.
* Static CMOS, 10 transistors: n1 = NOR(A,B); Y = AOI21(A,B,n1) = !(A.B + n1).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xor2_x1 A B Y VDD VSS VPB VNB
*.PININFO A:I B:I Y:O VDD:B VSS:B VPB:B VNB:B
* NOR2
MP0 x  A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n1 B x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n1 A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 B VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* AOI21 (pull-down stack: Y - B - t - A - VSS)
MP2 u  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 u  B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 Y  n1 u   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 Y  B  t   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 t  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 Y  n1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
