* Swarl CDL view: the hand-written schematic of every cell, concatenated from labs/*/cell.cdl by make
*
* labs/and2_x1/cell.cdl
* swarl_and2_x1: Y = A.B. Hand-written reference schematic.
* Static CMOS, 6 transistors: n1 = NAND(A,B) (pull-down n1 - A - t - B - VSS); Y = !n1.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_and2_x1 A B Y VDD VSS VPB VNB
*.PININFO A:I B:I Y:O VDD:B VSS:B VPB:B VNB:B
* NAND2
MP0 n1 A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n1 B VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n1 A t   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 t  B VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP2 Y n1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 Y n1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/aoi21_x1/cell.cdl
* swarl_aoi21_x1: Y = !((A1 & A2) | B1). Hand-written reference schematic.
* Static CMOS AOI21, 6 transistors: the pull-down is B1 beside the stack A1-A2, the pull-up its dual.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_aoi21_x1 A1 A2 B1 Y VDD VSS VPB VNB
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B VPB:B VNB:B
* pull-up: (A1 || A2) from VDD to x, then B1 from x to Y
MP0 x  A1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 x  A2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 Y  B1 x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: B1 alone, and the stack Y - A1 - n - A2 - VSS
MN0 Y  B1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 Y  A1 n   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 n  A2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/buf_x1/cell.cdl
* swarl_buf_x1: Y = A, inverter (1 finger) driving inverter (1 finger). Hand-written reference schematic.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_buf_x1 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
* stage 1: An = !A
MN0 An A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 An A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* stage 2: Y = !An
MN1 Y An VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 Y An VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/buf_x2/cell.cdl
* swarl_buf_x2: Y = A, inverter (1 finger) driving inverter (2 fingers). Hand-written reference schematic.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_buf_x2 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
* stage 1: An = !A
MN0 An A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 An A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* stage 2: Y = !An
MN1 Y An VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 Y An VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 Y An VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP2 Y An VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/buf_x4/cell.cdl
* swarl_buf_x4: Y = A, inverter (2 fingers) driving inverter (4 fingers). Hand-written reference schematic.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_buf_x4 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
* stage 1: An = !A
MN0 An A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 An A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN1 An A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 An A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* stage 2: Y = !An
MN2 Y An VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP2 Y An VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3 Y An VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 Y An VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN4 Y An VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP4 Y An VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 Y An VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP5 Y An VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/cmp42_x1/cell.cdl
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
*
* labs/fatg_x1/cell.cdl
* swarl_fatg_x1: S = A xor B xor C, CO = A.B + C.(A xor B). Hand-written reference schematic.
* Transmission-gate full adder ("Two Transistor XOR Gate Based Single Bit-Full Adder Design for
* Embedded Applications", section 3: XOR gates and a transmission-gate multiplexer
* for the carry; its figures are missing from the text, and its 2T XOR does not swing rail to rail,
* so this cell uses the full-swing 6T transmission-gate XOR), 16 transistors:
*   An = !A; x = A xor B = A ? !B : B           6T (inverter, transmission gate, inverter on B
*                                                    powered by A / An)
*   xn = !x                                     2T
*   S  = x xor C = x ? !C : C                   4T (transmission gate for C, inverter on C powered
*                                                    by x / xn)
*   CO = x ? C : A                              4T (two transmission gates: a 2:1 multiplexer)
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_fatg_x1 A B C S CO VDD VSS VPB VNB
*.PININFO A:I B:I C:I S:O CO:O VDD:B VSS:B VPB:B VNB:B
MP0 An A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 An A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* x = B for A = 0 (transmission gate)
MN1 x  An B   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 x  A  B   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* x = !B for A = 1 (inverter on B powered by A and An)
MP2 x  B  A   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 x  B  An  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 xn x  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3 xn x  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* S = C for x = 0 (transmission gate), S = !C for x = 1 (inverter on C powered by x and xn)
MN4 S  xn C   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP4 S  x  C   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP5 S  C  x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 S  C  xn  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* CO = C for x = 1, CO = A for x = 0 (two transmission gates)
MN6 CO x  C   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP6 CO xn C   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN7 CO xn A   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP7 CO x  A   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/ha_x1/cell.cdl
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
*
* labs/inv_x1/cell.cdl
* swarl_inv_x1: Y = !A. Hand-written reference schematic.
* Wn = 0.64u, Wp = 0.82u: the full N and P Activ of the 7-track row, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_inv_x1 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/inv_x2/cell.cdl
* swarl_inv_x2: Y = !A, 2 fingers. Hand-written reference schematic.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_inv_x2 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN1 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/inv_x4/cell.cdl
* swarl_inv_x4: Y = !A, 4 fingers. Hand-written reference schematic.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_inv_x4 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN1 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP2 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/maj_x1/cell.cdl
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
*
* labs/mfa_x1/cell.cdl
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
*
* labs/mux2_x1/cell.cdl
* swarl_mux2_x1: Y = S ? A1 : A0. Hand-written reference schematic.
* Static CMOS, 12 transistors: Sb = !S (inverter), m = !(A0.Sb + A1.S) (AOI22), Y = !m (inverter).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_mux2_x1 A0 A1 S Y VDD VSS VPB VNB
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B VPB:B VNB:B
* select inverter
MP0 Sb S  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 Sb S  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* AOI22 pull-up: (A1 || S) from VDD to x, then (A0 || Sb) from x to m
MP1 m  A0 x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 m  Sb x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 x  A1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 x  S  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* AOI22 pull-down: the stacks m - A0 - c - Sb - VSS and m - A1 - d - S - VSS
MN1 m  A0 c   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 c  Sb VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 m  A1 d   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 d  S  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP5 Y  m  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 Y  m  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/nand2_x1/cell.cdl
* swarl_nand2_x1: Y = !(A.B). Hand-written reference schematic.
* Static CMOS, 4 transistors: two PMOS in parallel, two NMOS in series (Y - A - t - B - VSS).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_nand2_x1 A B Y VDD VSS VPB VNB
*.PININFO A:I B:I Y:O VDD:B VSS:B VPB:B VNB:B
* pull-up: A || B
MP0 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 Y B VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: Y - A - t - B - VSS
MN0 Y A t   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 t B VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/nor2_x1/cell.cdl
* swarl_nor2_x1: Y = !(A + B). Hand-written reference schematic.
* Static CMOS, 4 transistors: two PMOS in series (Y - B - t - A - VDD), two NMOS in parallel.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_nor2_x1 A B Y VDD VSS VPB VNB
*.PININFO A:I B:I Y:O VDD:B VSS:B VPB:B VNB:B
* pull-up: Y - B - t - A - VDD
MP0 t A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 Y B t   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: A || B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 Y B VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/oai21_x1/cell.cdl
* swarl_oai21_x1: Y = !((A1 | A2) & B1). Hand-written reference schematic.
* Static CMOS OAI21, 6 transistors: the pull-up is B1 beside the stack A1-A2, the pull-down its dual.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_oai21_x1 A1 A2 B1 Y VDD VSS VPB VNB
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B VPB:B VNB:B
* pull-up: B1 alone, and the stack VDD - A1 - p - A2 - Y
MP0 p  A1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 Y  A2 p   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2 Y  B1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* pull-down: (A1 || A2) from VSS to n, then B1 from n to Y
MN0 n  A1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n  A2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 Y  B1 n   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/or2_x1/cell.cdl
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
*
* labs/tiehi/cell.cdl
* swarl_tiehi: Y = 1. Hand-written reference schematic.
* MN0 is diode-connected (gate = drain = n) to VSS and holds n low; MP0 (gate n) drives Y to VDD.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_tiehi Y VDD VSS VPB VNB
*.PININFO Y:O VDD:B VSS:B VPB:B VNB:B
MN0 n n VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y n VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
*
* labs/tielo/cell.cdl
* swarl_tielo: Y = 0. Hand-written reference schematic.
* MP0 is diode-connected (gate = drain = h) to VDD and holds h high; MN0 (gate h) drives Y to VSS.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_tielo Y VDD VSS VPB VNB
*.PININFO Y:O VDD:B VSS:B VPB:B VNB:B
MP0 h h VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 Y h VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/xnor2_x1/cell.cdl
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
*
* labs/xnorxor7t_x1/cell.cdl
* swarl_xnorxor7t_x1: XN = !(A xor B), X = A xor B. Hand-written reference schematic.
* 7-transistor pass-gate circuit: An = INV(A); XN = B ? A : An through MN2 / MP1,
* helped by MN1 (gate A, passes B); X = INV(XN). XN is only VDD - Vtn high for A = B = 1.
* MP1 is two fingers in parallel (MP1A, MP1B): 8 devices for the 7 circuit transistors.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xnorxor7t_x1 A B X XN VDD VSS VPB VNB
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B VPB:B VNB:B
* input inverter
MP0  An A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0  An A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* pass network
MP1A XN B  An  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1B XN B  An  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN1  XN A  B   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2  XN B  A   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP2  X  XN VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3  X  XN VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/xnorxor_x1/cell.cdl
* swarl_xnorxor_x1: X = A xor B, XN = !(A xor B). Hand-written reference schematic.
* The complementary static XNOR-XOR pair of "Area & Power Efficient Design of XNOR-XOR Logic Using
* 65nm Technology", section III (16 transistors, 8 PMOS + 8 NMOS;
* the paper's Figure 2 is missing from the text, so this is the static form used here):
*   n1 = NOR2(A, B)                        4T
*   X  = AOI21(A, B, n1) = !(A.B + n1)     6T   = A xor B
*   XN = OAI21(A, B, X)  = !((A + B).X)    6T   = !(A xor B)
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xnorxor_x1 A B X XN VDD VSS VPB VNB
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B VPB:B VNB:B
* NOR2 (P series VDD - A - xp - B - n1)
MP0 xp A   VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n1 B  xp  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n1 A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* AOI21 -> X (P: A || B from VDD to u, then n1; N: B - t - A in series, n1 parallel)
MP2 u  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 u  B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 X  n1 u   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 X  B  t   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 t  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 X  n1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* OAI21 -> XN (P: A - s - B in series, X parallel; N: A || B from VSS to m, then X)
MP5 s  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP6 XN B  s   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP7 XN X  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 m  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6 m  B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7 XN X  m   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/xor2_x1/cell.cdl
* swarl_xor2_x1: Y = A xor B. Hand-written reference schematic.
* Static CMOS, 10 transistors: n1 = NOR(A,B); Y = AOI21(A,B,n1) = !(A.B + n1).
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xor2_x1 A B Y VDD VSS VPB VNB
*.PININFO A:I B:I Y:O VDD:B VSS:B VPB:B VNB:B
* NOR2
MP0 x  A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n1 B x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n1 A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 B VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* AOI21 (pull-down stack: Y - B - t - A - VSS)
MP2 u  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 u  B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 Y  n1 u   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 Y  B  t   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 t  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 Y  n1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/xor3_x1/cell.cdl
* swarl_xor3_x1: Y = A xor B xor C. Hand-written reference schematic.
* Two-level static CMOS, 20 transistors:
*   level 1: n1 = NOR(A,B);  x1 = AOI21(A,B,n1) = !(A.B + n1) = A xor B
*   level 2: n2 = NOR(x1,C); Y  = AOI21(x1,C,n2) = x1 xor C
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xor3_x1 A B C Y VDD VSS VPB VNB
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B VPB:B VNB:B
* level 1 NOR2 (P series VDD - A - x - B - n1)
MP0 x  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 n1 B  x   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 n1 A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 B  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* level 1 AOI21 (N series x1 - B - t - A - VSS)
MP2 u  A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 u  B  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4 x1 n1 u   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 x1 B  t   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 t  A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 x1 n1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* level 2 NOR2 (P series VDD - x1 - w - C - n2)
MP5 w  x1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP6 n2 C  w   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 n2 x1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6 n2 C  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* level 2 AOI21 (N series Y - C - s - x1 - VSS)
MP7 v  x1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP8 v  C  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP9 Y  n2 v   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN7 Y  C  s   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN8 s  x1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN9 Y  n2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/xor3pg_x1/cell.cdl
* swarl_xor3pg_x1: Y = A xor B xor C. Hand-written reference schematic.
* Pass-gate form, 8 transistors ("The Design of Low-Power High-Speed Two-Level Three input XOR gate", section III, method 1): two 4T XNORs.
*   x1 = A xnor B ; Y = x1 xnor C = A xor B xor C.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xor3pg_x1 A B C Y VDD VSS VPB VNB
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B VPB:B VNB:B
* level 1: x1 = A xnor B (P series VDD - A - p1 - B - x1)
MP0 p1 A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1 x1 B  p1  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 x1 B  A   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 x1 A  B   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* level 2: Y = x1 xnor C (P series VDD - x1 - p2 - C - Y)
MP2 p2 x1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3 Y  C  p2  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 Y  C  x1  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 Y  x1 C   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
*
* labs/xor3tg_x1/cell.cdl
* swarl_xor3tg_x1: Y = A xor B xor C. Hand-written reference schematic.
* Transmission-gate three-input XOR of "The Design of Low-Power High-Speed Two-Level Three
* input XOR gate", section III (Modified_Pass_gate, method 2, 12
* transistors): two 6-transistor transmission-gate XNOR stages, Y = (A xnor B) xnor C. The paper's
* figures are missing from its text; each stage here is the classic 6T form: an inverter makes the
* complement of the control input K, a transmission gate passes the propagate input P when K = 1,
* and an inverter powered by K / !K gives !P when K = 0, so every level is driven rail to rail:
*   stage 1: control A, propagate B  ->  x1 = A ? B : !B = A xnor B
*   stage 2: control x1, propagate C ->  Y  = x1 ? C : !C = x1 xnor C
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_xor3tg_x1 A B C Y VDD VSS VPB VNB
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B VPB:B VNB:B
* stage 1: An = !A
MP0 An A  VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 An A  VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* transmission gate B -> x1 (on for A = 1)
MN1 x1 A  B   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 x1 An B   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* inverter on B powered by An (high side) and A (low side): x1 = !B for A = 0
MP2 x1 B  An  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN2 x1 B  A   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* stage 2: xn = !x1
MP3 xn x1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3 xn x1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* transmission gate C -> Y (on for x1 = 1)
MN4 Y  x1 C   VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP4 Y  xn C   VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
* inverter on C powered by xn and x1: Y = !C for x1 = 0
MP5 Y  C  xn  VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5 Y  C  x1  VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
