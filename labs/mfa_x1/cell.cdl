* swarl_mfa_x1: S = A xor B xor CI, CO = A.B + CI.(A + B). Hand-written reference schematic.
* The 28-transistor mirror full adder (textbook form; docs/references/004 compares its hybrid
* adder against this "conventional" CMOS adder, whose figure is not in its text):
*   carry stage, 10T:  cn = !(A.B + CI.(A + B))
*     P: VDD -A- x1, VDD -B- x1, x1 -CI- cn (parallel A, B then CI);  VDD -A- x2 -B- cn (series)
*     N: the mirror, VSS and y1, y2 for VDD and x1, x2
*   sum stage, 14T:    sn = !(A.B.CI + cn.(A + B + CI))
*     P: VDD -A/B/CI- x3 (parallel), x3 -cn- sn;  VDD -A- x4 -B- x5 -CI- sn (series)
*     N: the mirror, VSS and y3, y4, y5
*   output inverters, 4T:  CO = !cn,  S = !sn
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
.SUBCKT swarl_mfa_x1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry stage, P network
MP0 x1 A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 x1 B  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 cn CI  x1  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 x2 A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 cn B  x2  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* carry stage, N network (the mirror of the P network)
MN0 y1 A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 y1 B  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 cn CI  y1  VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 y2 A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 cn B  y2  VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* sum stage, P network
MP5 x3 A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP6 x3 B  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP7 x3 CI  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP8 sn cn x3  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP9 x4 A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP10 x5 B x4  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP11 sn CI x5  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* sum stage, N network (the mirror of the P network)
MN5 y3 A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6 y3 B  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7 y3 CI  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN8 sn cn y3  VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN9 y4 A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10 y5 B y4  VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11 sn CI y5  VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverters
MP12 CO cn VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN12 CO cn VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP13 S  sn VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN13 S  sn VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
