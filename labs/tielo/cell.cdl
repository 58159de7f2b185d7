* swarl_tielo: Y = 0. Hand-written reference schematic.
* MP0 is diode-connected (gate = drain = h) to VDD and holds h high; MN0 (gate h) drives Y to VSS.
* Every device uses the full Activ of the 7-track row: Wn = 0.64u, Wp = 0.82u, L = 0.13u.
.SUBCKT swarl_tielo Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 h h VDD VDD sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0 Y h VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
