* swarl_ha_x1: half adder, S = A xor B, CO = A and B. Hand-written reference schematic.
* Static CMOS, 14 transistors: n2 = NAND(A,B); CO = INV(n2);
* XN = OAI21(A,B,n2) = !((A+B).n2) = !(A xor B); S = INV(XN).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_ha_x1 A B S CO VDD VSS VPB VNB
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B VPB:B VNB:B
* NAND2 (pull-down stack: n2 - B - x - A - VSS)
MP0 n2 B VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n2 A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n2 B x   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 x  A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* carry inverter
MP2 CO n2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 CO n2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* OAI21 -> XN (pull-up stack: XN - A - t - B - VDD)
MP3 XN n2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 XN A  t   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP5 t  B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3 XN n2 u   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 u  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 u  B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* sum inverter
MP6 S  XN VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN6 S  XN VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
