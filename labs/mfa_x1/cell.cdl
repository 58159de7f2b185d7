* swarl_mfa_x1: S = A xor B xor CI, CO = A.B + CI.(A + B). Hand-written reference schematic.
* The 28-transistor mirror full adder (textbook form; the paper that opens "In this paper, a Systematic cell
* Design", section II, compares its hybrid
* adder against this "conventional" CMOS adder, whose figure is not in its text):
*   carry stage, 10T:  cn = !(A.B + CI.(A + B))
*     P: VDD -A- x1, VDD -B- x1, x1 -CI- cn (parallel A, B then CI);  VDD -A- x2 -B- cn (series)
*     N: the mirror, VSS and y1, y2 for VDD and x1, x2
*   sum stage, 14T:    sn = !(A.B.CI + cn.(A + B + CI))
*     P: VDD -A/B/CI- x3 (parallel), x3 -cn- sn;  VDD -A- x4 -B- x5 -CI- sn (series)
*     N: the mirror, VSS and y3, y4, y5
*   output inverters, 4T:  CO = !cn,  S = !sn
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_mfa_x1 A B CI S CO VDD VSS VPB VNB
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B VPB:B VNB:B
* carry stage, P network
MP0 x1 A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 x1 B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 cn CI  x1  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 x2 A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 cn B  x2  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* carry stage, N network (the mirror of the P network)
MN0 y1 A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 y1 B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 cn CI  y1  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 y2 A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 cn B  y2  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* sum stage, P network
MP5 x3 A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP6 x3 B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP7 x3 CI  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP8 sn cn x3  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP9 x4 A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP10 x5 B x4  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP11 sn CI x5  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* sum stage, N network (the mirror of the P network)
MN5 y3 A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6 y3 B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7 y3 CI  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN8 sn cn y3  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN9 y4 A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10 y5 B y4  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11 sn CI y5  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverters
MP12 CO cn VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN12 CO cn VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP13 S  sn VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN13 S  sn VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
