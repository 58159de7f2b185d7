* swarl_maj_x1: CO = A.B + B.CI + CI.A (majority). Hand-written reference schematic.
* Mirror carry stage (10T) gives CON = !CO, an inverter restores CO: 12 transistors.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
.SUBCKT swarl_maj_x1 A B CI CO VDD VSS
*.PININFO A:I B:I CI:I CO:O VDD:B VSS:B
* pull-up: (A || B) in series with CI, parallel to the stack VDD - A - yp - B - CON
MP0 xp  A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 xp  B  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 CON CI xp  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 yp  A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 CON B  yp  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: the mirror of the pull-up
MN0 xn  A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 xn  B  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 CON CI xn  VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 yn  A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 CON B  yn  VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP5 CO CON VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 CO CON VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
