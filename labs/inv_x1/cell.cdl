* swarl_inv_x1: Y = !A. Hand-written reference schematic.
* Wn = 0.64u, Wp = 0.82u: the full N and P Activ of the 7-track row, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_inv_x1 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
.ENDS
