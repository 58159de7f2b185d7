* swarl_xnor2_x1: Y = !(A xor B). Hand-written reference schematic.
* Static CMOS, 10 transistors: n2 = NAND(A,B); Y = OAI21(A,B,n2) = !((A+B).n2).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xnor2_x1 A B Y VDD VSS VPB VNB
*.PININFO A:I B:I Y:O VDD:B VSS:B VPB:B VNB:B
* NAND2 (pull-down stack: n2 - B - x - A - VSS)
MP0 n2 B VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n2 A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n2 B x   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 x  A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* OAI21 (pull-up stack: VDD - A - t - B - Y)
MP2 Y  n2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 t  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 Y  B  t   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 u  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 u  B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 Y  n2 u   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
