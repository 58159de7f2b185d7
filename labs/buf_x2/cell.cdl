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
