* swarl_cmp42_x1, the 54T form (notes/cmp42_54t.stick): labs/mfa_x1's hand-written devices renamed, FA1 on (X2, X3, X1)
* without its sum inverter (suffix _a), FA2 on (nx4, nci, sn1) without output inverters (suffix _b; its cn is C,
* its sn is S), and the input inverters nx4 = !X4, nci = !CI. Written from the circuit, not from a layout.
.SUBCKT swarl_cmp42_x1 X1 X2 X3 X4 CI S C CO VDD VSS VPB VNB
MP0_a p1 X2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1_a p1 X3 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2_a cn1 X1 p1 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3_a p2 X2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4_a cn1 X3 p2 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0_a n1 X2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1_a n1 X3 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2_a cn1 X1 n1 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3_a n2 X2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4_a cn1 X3 n2 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP5_a p3 X2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP6_a p3 X3 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP7_a p3 X1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP8_a sn1 cn1 p3 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP9_a p4 X2 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP10_a p5 X3 p4 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP11_a sn1 X1 p5 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5_a n3 X2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6_a n3 X3 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7_a n3 X1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN8_a sn1 cn1 n3 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN9_a n4 X2 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10_a n5 X3 n4 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11_a sn1 X1 n5 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP12_a CO cn1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN12_a CO cn1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0_b p6 nx4 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP1_b p6 nci VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP2_b C sn1 p6 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP3_b p7 nx4 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP4_b C nci p7 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN0_b n6 nx4 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1_b n6 nci VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2_b C sn1 n6 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3_b n7 nx4 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4_b C nci n7 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP5_b p8 nx4 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP6_b p8 nci VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP7_b p8 sn1 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP8_b S C p8 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP9_b p9 nx4 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP10_b p10 nci p9 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MP11_b S sn1 p10 VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MN5_b n8 nx4 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6_b n8 nci VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7_b n8 sn1 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN8_b S C n8 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN9_b n9 nx4 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10_b n10 nci n9 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11_b S sn1 n10 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPi1 nx4 X4 VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MNi1 nx4 X4 VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPi2 nci CI VDD VPB sg13_lv_pmos m=1 w=820.00n l=130.00n ng=1
MNi2 nci CI VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
