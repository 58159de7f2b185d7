* swarl_tielo: Y = 0. Hand-written reference schematic.
* MP0 is diode-connected (gate = drain = h) to VDD and holds h high; MN0 (gate h) drives Y to VSS.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
* VPB, VNB: the PMOS bulks (NWell) and the NMOS bulks (substrate). The cell has no taps: swarl_tap
* ties them to VDD and VSS (a block connects VPB to VDD and VNB to VSS).
.SUBCKT swarl_tielo Y VDD VSS VPB VNB
*.PININFO Y:O VDD:B VSS:B VPB:B VNB:B
MP0 h h VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 Y h VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
