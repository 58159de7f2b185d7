* (a) 4T XNOR x1 + 2 PMOS pass (Z = x1 xor C) + INV
.SUBCKT x3_a42 A B C Y VDD VSS
XMP0 p1 A VDD VDD sg13_lv_pmos w=0.82u l=0.13u
XMP1 x1 B p1 VDD sg13_lv_pmos w=0.82u l=0.13u
XMN0 x1 B A VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 x1 A B VSS sg13_lv_nmos w=0.64u l=0.13u
XMP2 Z C x1 VDD sg13_lv_pmos w=0.82u l=0.13u
XMP3 Z x1 C VDD sg13_lv_pmos w=0.82u l=0.13u
XMP4 Y Z VDD VDD sg13_lv_pmos w=0.82u l=0.13u
XMN4 Y Z VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
