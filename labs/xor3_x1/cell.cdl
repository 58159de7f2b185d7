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
