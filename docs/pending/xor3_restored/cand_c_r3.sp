* (c) dual: 3T XOR (2P pass + weak N, gate VDD) + 3T XNOR (2N pass + weak P, gate C) + INV
.SUBCKT x3_c_r3 A B C Y VDD VSS
XMP0 x1 B A VDD sg13_lv_pmos w=0.82u l=0.13u
XMP1 x1 A B VDD sg13_lv_pmos w=0.82u l=0.13u
XMN0 x1 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN2 Z C x1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN3 Z x1 C VSS sg13_lv_nmos w=0.64u l=0.13u
XMP2 Z C VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMP4 Y Z VDD VDD sg13_lv_pmos w=0.82u l=0.13u
XMN4 Y Z VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
