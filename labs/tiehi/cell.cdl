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
