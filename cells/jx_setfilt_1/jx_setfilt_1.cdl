* jx_setfilt_1: SET filter
.include jx_setfilt_1_sizing.param
.SUBCKT jx_setfilt_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* INPUT BUFFER
MNI AN A VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_in l=0.13u ng=1
MPI AN A VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_in l=0.13u ng=1
MNB AB AN VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_buf l=0.13u ng=1
MPB AB AN VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_buf l=0.13u ng=1
* DELAY CHAIN
MN1 n1 AB VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_dly l=jx_setfilt_1_l_dly ng=1
MP1 n1 AB VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_dly l=jx_setfilt_1_l_dly ng=1
MN2 AD n1 VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_dly l=jx_setfilt_1_l_dly ng=1
MP2 AD n1 VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_dly l=jx_setfilt_1_l_dly ng=1
* C-ELEMENT
MNC1 nm AB VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_c l=0.13u ng=1
MNC2 X AD nm VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_c l=0.13u ng=1
MPC1 pm AB VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_c l=0.13u ng=1
MPC2 X AD pm VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_c l=0.13u ng=1
* KEEPER
MNS XN X VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_sense l=0.13u ng=1
MPS XN X VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_sense l=0.13u ng=1
MNK X XN VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_k l=jx_setfilt_1_l_k ng=1
MPK X XN VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_k l=jx_setfilt_1_l_k ng=1
* RESTORING INVERTER
MNR Y X VSS VSS sg13_lv_nmos m=1 w=jx_setfilt_1_wn_r l=0.13u ng=1
MPR Y X VDD VDD sg13_lv_pmos m=1 w=jx_setfilt_1_wp_r l=0.13u ng=1
.ENDS
