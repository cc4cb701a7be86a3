* jx_dicelat_1: DICE latch with preset and clear
.include jx_dicelat_1_sizing.param
.SUBCKT jx_dicelat_1 D GATE SET_B RESET_B Q VDD VSS
*.PININFO D:I GATE:I SET_B:I RESET_B:I Q:O VDD:B VSS:B
* PHASE 1
MNI1 GATEB1 GATE VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPI1 GATEB1 GATE VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MNA1 G1 GATEB1 a1 VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MNB1 a1 SET_B b1 VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MNC1 b1 RESET_B VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPA1 G1 GATEB1 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MPB1 G1 SET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MPC1 G1 RESET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MNG1 GB1 G1 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPG1 GB1 G1 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
* PHASE 2
MNI2 GATEB2 GATE VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPI2 GATEB2 GATE VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MNA2 G2 GATEB2 a2 VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MNB2 a2 SET_B b2 VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MNC2 b2 RESET_B VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPA2 G2 GATEB2 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MPB2 G2 SET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MPC2 G2 RESET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MNG2 GB2 G2 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPG2 GB2 G2 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
* DATA
MNS SBN SET_B VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPS SBN SET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MNZR Z RESET_B zn VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_z l=0.13u ng=1
MNZD zn D VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_z l=0.13u ng=1
MNZS zn SBN VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_z l=0.13u ng=1
MPZR Z RESET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_z l=0.13u ng=1
MPZD zp D VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_z l=0.13u ng=1
MPZS Z SBN zp VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_z l=0.13u ng=1
* WRITERS
MPD1 p1 Z VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
MPE1 X1 GB1 p1 VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
MNE1 X1 G1 n1 VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_w l=0.13u ng=1
MND1 n1 Z VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_w l=0.13u ng=1
MPD2 p2 Z VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
MPE2 X3 GB2 p2 VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
MNE2 X3 G2 n2 VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_w l=0.13u ng=1
MND2 n2 Z VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_w l=0.13u ng=1
* DICE
MP1 X1 X4 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_xw l=jx_dicelat_1_l_xw ng=1
MN1 X1 X2 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_xw l=jx_dicelat_1_l_xw ng=1
MP2 X2 X1 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_x l=0.13u ng=1
MN2 X2 X3 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_x l=0.13u ng=1
MP3 X3 X2 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_xw l=jx_dicelat_1_l_xw ng=1
MN3 X3 X4 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_xw l=jx_dicelat_1_l_xw ng=1
MP4 X4 X3 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_x l=0.13u ng=1
MN4 X4 X1 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_x l=0.13u ng=1
* OUTPUT
MNQ Q X2 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_q l=0.13u ng=1
MPQ Q X2 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_q l=0.13u ng=1
.ENDS
