* DELIBERATELY DEFECTIVE TEST CASE, not a cell: jx_dicelat_1 whose two writers share one PMOS
* stack node p1 (MPD2 and MPE2 on p1, no p2), so a hit on p1 reaches X1 and X3 at once; a
* single-node injection that pushes p1 up must flip it (tests/test_inject.py).
* jx_dicelat_1: DICE latch with preset and clear, transparent while GATE is high (Juxel). Source;
* sizes are the named parameters of jx_dicelat_1_sizing.param (generated from sizing.yaml or
* start.yaml), never read from layout.
* Storage: DICE nodes X1..X4 (Calin 1996): node Xi is pulled up by a PMOS gated by X(i-1) and down
*   by an NMOS gated by X(i+1); stored Q = 1 is X1 = X3 = 1, X2 = X4 = 0. Q = not X2.
* Write: clocked inverters from Z into X1 (phase G1/GB1) and X3 (phase G2/GB2), split phases: each
*   phase comes from its own GATE inverter (GATEB1, GATEB2), NAND3(GATEBi, SET_B, RESET_B) (Gi) and
*   inverter (GBi), so a hit on one phase net opens one writer only. The written nodes' own DICE
*   devices (MP1 MN1 MP3 MN3: wp_xw, wn_xw, long l_xw) are weak, so the writers overpower them; X2
*   and X4 follow through their own devices (wp_x, wn_x).
* Preset and clear act on X1 and X3 through the writers: SET_B or RESET_B low opens both writers
*   whatever GATE is, and Z = not((D or not SET_B) and RESET_B) writes 1 (preset) or 0 (clear);
*   RESET_B wins when both are low.
.include ../../cells/jx_dicelat_1/jx_dicelat_1_sizing.param
.SUBCKT jx_dicelat_1 D GATE SET_B RESET_B Q VDD VSS
*.PININFO D:I GATE:I SET_B:I RESET_B:I Q:O VDD:B VSS:B
* phase 1: GATEB1 = not GATE; G1 = NAND3(GATEB1, SET_B, RESET_B); GB1 = not G1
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
* phase 2: the same, GATEB2, G2, GB2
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
* data: SBN = not SET_B; Z = not((D or SBN) and RESET_B)
MNS SBN SET_B VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_ph l=0.13u ng=1
MPS SBN SET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_ph l=0.13u ng=1
MNZR Z RESET_B zn VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_z l=0.13u ng=1
MNZD zn D VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_z l=0.13u ng=1
MNZS zn SBN VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_z l=0.13u ng=1
MPZR Z RESET_B VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_z l=0.13u ng=1
MPZD zp D VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_z l=0.13u ng=1
MPZS Z SBN zp VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_z l=0.13u ng=1
* writers: clocked inverters Z -> X1 (phase 1) and Z -> X3 (phase 2)
MPD1 p1 Z VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
MPE1 X1 GB1 p1 VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
MNE1 X1 G1 n1 VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_w l=0.13u ng=1
MND1 n1 Z VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_w l=0.13u ng=1
MPD2 p1 Z VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
MPE2 X3 GB2 p1 VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_w l=0.13u ng=1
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
* output
MNQ Q X2 VSS VSS sg13_lv_nmos m=1 w=jx_dicelat_1_wn_q l=0.13u ng=1
MPQ Q X2 VDD VDD sg13_lv_pmos m=1 w=jx_dicelat_1_wp_q l=0.13u ng=1
.ENDS
