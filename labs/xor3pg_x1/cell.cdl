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
