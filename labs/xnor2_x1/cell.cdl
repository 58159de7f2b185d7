* swarl_xnor2_x1: Y = !(A xor B). Hand-written reference schematic.
* Static CMOS, 10 transistors: n2 = NAND(A,B); Y = OAI21(A,B,n2) = !((A+B).n2).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
.SUBCKT swarl_xnor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NAND2 (pull-down stack: n2 - B - x - A - VSS)
MP0 n2 B VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n2 A VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n2 B x   VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 x  A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* OAI21 (pull-up stack: VDD - A - t - B - Y)
MP2 Y  n2 VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 t  A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 Y  B  t   VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 u  A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 u  B  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 Y  n2 u   VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
