* swarl_cmp42_x1: 4:2 compressor, X1 + X2 + X3 + X4 + CI = S + 2 (C + CO). Hand-written reference schematic.
* Two mirror full adders (labs/mfa_x1, 28 transistors each) in series, 56 transistors:
*   FA1 on (A, B, CI) = (X2, X3, X1):  s1 = X1 ^ X2 ^ X3,  CO = maj(X1, X2, X3)   (CO has no CI in it)
*   FA2 on (A, B, CI) = (X4, CI, s1):  S  = s1 ^ X4 ^ CI,  C  = maj(s1, X4, CI)
* X1 and s1 take each adder's CI place, whose transistors sit next to the output node in every
* stack (the fast input): the critical path X1 -> s1 -> S enters each adder there.
* Each adder: carry stage, 10T: cn = !(A.B + CI.(A + B)); sum stage, 14T: sn = !(A.B.CI + cn.(A + B + CI));
* output inverters, 4T: CO = !cn, S = !sn. Series order as in labs/mfa_x1 (A at the rail).
* Nets: FA1 cn1, sn1, p1..p5 (P side), n1..n5 (N side); FA2 cn2, sn2, p6..p10, n6..n10; s1 between
* them (SPICE names are case-blind: x1..x5 of labs/mfa_x1 would be the pins X1..X4 here).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate); swarl_tap ties them to VDD, VSS.
.SUBCKT swarl_cmp42_x1 X1 X2 X3 X4 CI S C CO VDD VSS VPB VNB
*.PININFO X1:I X2:I X3:I X4:I CI:I S:O C:O CO:O VDD:B VSS:B VPB:B VNB:B
* FA1: swarl_mfa_x1's devices on (A, B, CI) = (X2, X3, X1): s1 = X1 ^ X2 ^ X3, CO = maj(X1, X2, X3)
* FA1 carry stage, P network: VDD -X2/X3- p1 -X1- cn1;  VDD -X2- p2 -X3- cn1
MP0   p1   X2   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1   p1   X3   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2   cn1  X1   p1   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3   p2   X2   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4   cn1  X3   p2   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* FA1 carry stage, N network (the mirror of the P network)
MN0   n1   X2   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1   n1   X3   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2   cn1  X1   n1   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3   n2   X2   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4   cn1  X3   n2   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* FA1 sum stage, P network: VDD -X2/X3/X1- p3 -cn1- sn1;  VDD -X2- p4 -X3- p5 -X1- sn1
MP5   p3   X2   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP6   p3   X3   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP7   p3   X1   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP8   sn1  cn1  p3   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP9   p4   X2   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP10  p5   X3   p4   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP11  sn1  X1   p5   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* FA1 sum stage, N network (the mirror)
MN5   n3   X2   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6   n3   X3   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7   n3   X1   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN8   sn1  cn1  n3   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN9   n4   X2   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10  n5   X3   n4   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11  sn1  X1   n5   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* FA1 output inverters: CO = !cn1, s1 = !sn1
MP12  CO   cn1  VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN12  CO   cn1  VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP13  s1   sn1  VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN13  s1   sn1  VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* FA2: swarl_mfa_x1's devices on (A, B, CI) = (X4, CI, s1): S = s1 ^ X4 ^ CI, C = maj(s1, X4, CI)
* FA2 carry stage, P network: VDD -X4/CI- p6 -s1- cn2;  VDD -X4- p7 -CI- cn2
MP14  p6   X4   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP15  p6   CI   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP16  cn2  s1   p6   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP17  p7   X4   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP18  cn2  CI   p7   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* FA2 carry stage, N network (the mirror)
MN14  n6   X4   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN15  n6   CI   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN16  cn2  s1   n6   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN17  n7   X4   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN18  cn2  CI   n7   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* FA2 sum stage, P network: VDD -X4/CI/s1- p8 -cn2- sn2;  VDD -X4- p9 -CI- p10 -s1- sn2
MP19  p8   X4   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP20  p8   CI   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP21  p8   s1   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP22  sn2  cn2  p8   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP23  p9   X4   VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP24  p10  CI   p9   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP25  sn2  s1   p10  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* FA2 sum stage, N network (the mirror)
MN19  n8   X4   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN20  n8   CI   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN21  n8   s1   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN22  sn2  cn2  n8   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN23  n9   X4   VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN24  n10  CI   n9   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN25  sn2  s1   n10  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* FA2 output inverters: C = !cn2, S = !sn2
MP26  C    cn2  VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN26  C    cn2  VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP27  S    sn2  VDD  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN27  S    sn2  VSS  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
