* swarl_xnorxor7t_x1: XN = !(A xor B), X = A xor B. Hand-written reference schematic.
* 7-transistor pass-gate circuit: An = INV(A); XN = B ? A : An through MN2 / MP1,
* helped by MN1 (gate A, passes B); X = INV(XN). XN is only VDD - Vtn high for A = B = 1.
* MP1 is two fingers in parallel (MP1A, MP1B): 8 devices for the 7 circuit transistors.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
.SUBCKT swarl_xnorxor7t_x1 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
* input inverter
MP0  An A  VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0  An A  VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* pass network
MP1A XN B  An  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1B XN B  An  VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN1  XN A  B   VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2  XN B  A   VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MP2  X  XN VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN3  X  XN VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
