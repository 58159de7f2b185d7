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
