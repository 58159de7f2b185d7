* swarl_or2_x1: Y = A + B. Hand-written reference schematic.
* Static CMOS, 6 transistors: n1 = NOR(A,B) (pull-up VDD - A - t - B - n1); Y = !n1.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_or2_x1 A B Y VDD VSS VPB VNB
*.PININFO A:I B:I Y:O VDD:B VSS:B VPB:B VNB:B
* NOR2
MP0 t  A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n1 B t   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n1 A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 B VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP2 Y n1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 Y n1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
