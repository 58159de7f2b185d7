* swarl_maj_x1: CO = A.B + B.CI + CI.A (majority). Hand-written reference schematic.
* Mirror carry stage (10T) gives CON = !CO, an inverter restores CO: 12 transistors.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_maj_x1 A B CI CO VDD VSS VPB VNB
*.PININFO A:I B:I CI:I CO:O VDD:B VSS:B VPB:B VNB:B
* pull-up: (A || B) in series with CI, parallel to the stack VDD - A - yp - B - CON
MP0 xp  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 xp  B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 CON CI xp  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 yp  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 CON B  yp  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: the mirror of the pull-up
MN0 xn  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 xn  B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 CON CI xn  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 yn  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 CON B  yn  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP5 CO CON VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 CO CON VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
