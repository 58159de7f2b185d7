* (b) pseudo-NMOS XNOR x1 + 2 PMOS pass + NMOS keeper (gate Y) on Z + INV
.SUBCKT x3_b_keep A B C Y VDD VSS
XMN0 x1 B A VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 x1 A B VSS sg13_lv_nmos w=0.64u l=0.13u
XMP0 x1 VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMP2 Z C x1 VDD sg13_lv_pmos w=0.82u l=0.13u
XMP3 Z x1 C VDD sg13_lv_pmos w=0.82u l=0.13u
XMN2 Z Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP4 Y Z VDD VDD sg13_lv_pmos w=0.82u l=0.13u
XMN4 Y Z VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
