* swarl_ha_x1: half adder, S = A xor B, CO = A and B. Hand-written reference schematic.
* Static CMOS, 14 transistors: n2 = NAND(A,B); CO = INV(n2);
* XN = OAI21(A,B,n2) = !((A+B).n2) = !(A xor B); S = INV(XN).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
.SUBCKT swarl_ha_x1 A B S CO VDD VSS
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B
* NAND2 (pull-down stack: n2 - B - x - A - VSS)
MP0 n2 B VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n2 A VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n2 B x   VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 x  A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* carry inverter
MP2 CO n2 VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 CO n2 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* OAI21 -> XN (pull-up stack: XN - A - t - B - VDD)
MP3 XN n2 VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 XN A  t   VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP5 t  B  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3 XN n2 u   VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 u  A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 u  B  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* sum inverter
MP6 S  XN VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN6 S  XN VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
