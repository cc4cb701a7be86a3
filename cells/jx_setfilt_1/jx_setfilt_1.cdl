* jx_setfilt_1: SET filter
.include sizing.param
.SUBCKT jx_setfilt_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=wn_dly l=l_dly ng=1
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=wp_dly l=l_dly ng=1
MN2 AD n1 VSS VSS sg13_lv_nmos m=1 w=wn_dly l=l_dly ng=1
MP2 AD n1 VDD VDD sg13_lv_pmos m=1 w=wp_dly l=l_dly ng=1
MNC1 nm A VSS VSS sg13_lv_nmos m=1 w=wn_c l=0.13u ng=1
MNC2 X AD nm VSS sg13_lv_nmos m=1 w=wn_c l=0.13u ng=1
MPC1 pm A VDD VDD sg13_lv_pmos m=1 w=wp_c l=0.13u ng=1
MPC2 X AD pm VDD sg13_lv_pmos m=1 w=wp_c l=0.13u ng=1
MNK X Y VSS VSS sg13_lv_nmos m=1 w=wn_k l=l_k ng=1
MPK X Y VDD VDD sg13_lv_pmos m=1 w=wp_k l=l_k ng=1
MNR Y X VSS VSS sg13_lv_nmos m=1 w=wn_r l=0.13u ng=1
MPR Y X VDD VDD sg13_lv_pmos m=1 w=wp_r l=0.13u ng=1
.ENDS
