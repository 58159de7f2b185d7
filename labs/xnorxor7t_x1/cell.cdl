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
