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
