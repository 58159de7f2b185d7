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
