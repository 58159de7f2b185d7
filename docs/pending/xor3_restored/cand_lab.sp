* labs/xor3pg_x1: two 4T XNORs, Y = (A xnor B) xnor C, no restore
.SUBCKT x3_lab A B C Y VDD VSS
XMP0 p1 A VDD VDD sg13_lv_pmos w=0.82u l=0.13u
XMP1 x1 B p1 VDD sg13_lv_pmos w=0.82u l=0.13u
XMN0 x1 B A VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 x1 A B VSS sg13_lv_nmos w=0.64u l=0.13u
XMP2 p2 x1 VDD VDD sg13_lv_pmos w=0.82u l=0.13u
XMP3 Y C p2 VDD sg13_lv_pmos w=0.82u l=0.13u
XMN2 Y C x1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN3 Y x1 C VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
