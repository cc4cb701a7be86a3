* jx_dfdiceff_1: DF-DICE flip-flop with preset and clear
.include jx_dfdiceff_1_sizing.param
.SUBCKT jx_dfdiceff_1 D CLK SET_B RESET_B Q VDD VSS
*.PININFO D:I CLK:I SET_B:I RESET_B:I Q:O VDD:B VSS:B
* CLK FILTER
MNFCA CN1 CLK VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFCA CN1 CLK VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFCB CAD CN1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFCB CAD CN1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFCC1 cxn1 CLK VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFCD1 CX1 CAD cxn1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFCC1 cxp1 CLK VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFCD1 CX1 CAD cxp1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFCK1 CX1 C1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFCK1 CX1 C1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFCR1 C1 CX1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFCR1 C1 CX1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
MNFCC2 cxn2 CLK VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFCD2 CX2 CAD cxn2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFCC2 cxp2 CLK VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFCD2 CX2 CAD cxp2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFCK2 CX2 C2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFCK2 CX2 C2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFCR2 C2 CX2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFCR2 C2 CX2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
* D FILTER
MNFDA DN1 D VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFDA DN1 D VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFDB DAD DN1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFDB DAD DN1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFDC1 dxn1 D VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFDD1 DX1 DAD dxn1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFDC1 dxp1 D VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFDD1 DX1 DAD dxp1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFDK1 DX1 D1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFDK1 DX1 D1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFDR1 D1 DX1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFDR1 D1 DX1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
MNFDC2 dxn2 D VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFDD2 DX2 DAD dxn2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFDC2 dxp2 D VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFDD2 DX2 DAD dxp2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFDK2 DX2 D2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFDK2 DX2 D2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFDR2 D2 DX2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFDR2 D2 DX2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
* SET_B FILTER
MNFSA SN1 SET_B VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFSA SN1 SET_B VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFSB SAD SN1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFSB SAD SN1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFSC1 sxn1 SET_B VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFSD1 SX1 SAD sxn1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFSC1 sxp1 SET_B VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFSD1 SX1 SAD sxp1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFSK1 SX1 S1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFSK1 SX1 S1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFSR1 S1 SX1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFSR1 S1 SX1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
MNFSC2 sxn2 SET_B VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFSD2 SX2 SAD sxn2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFSC2 sxp2 SET_B VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFSD2 SX2 SAD sxp2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFSK2 SX2 S2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFSK2 SX2 S2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFSR2 S2 SX2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFSR2 S2 SX2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
* RESET_B FILTER
MNFRA RN1 RESET_B VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFRA RN1 RESET_B VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFRB RAD RN1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_dly l=jx_dfdiceff_1_l_dly ng=1
MPFRB RAD RN1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_dly l=jx_dfdiceff_1_l_dly ng=1
MNFRC1 rxn1 RESET_B VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFRD1 RX1 RAD rxn1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFRC1 rxp1 RESET_B VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFRD1 RX1 RAD rxp1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFRK1 RX1 R1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFRK1 RX1 R1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFRR1 R1 RX1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFRR1 R1 RX1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
MNFRC2 rxn2 RESET_B VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MNFRD2 RX2 RAD rxn2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_c l=0.13u ng=1
MPFRC2 rxp2 RESET_B VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MPFRD2 RX2 RAD rxp2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_c l=0.13u ng=1
MNFRK2 RX2 R2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_k l=jx_dfdiceff_1_l_k ng=1
MPFRK2 RX2 R2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_k l=jx_dfdiceff_1_l_k ng=1
MNFRR2 R2 RX2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_r l=0.13u ng=1
MPFRR2 R2 RX2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_r l=0.13u ng=1
* SBN INVERTERS
MNSN1 SBN1 S1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPSN1 SBN1 S1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNSN2 SBN2 S2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPSN2 SBN2 S2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
* MASTER PHASES
MNMA1 GM1 C1 am1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNMB1 am1 S1 bm1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNMC1 bm1 R1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPMA1 GM1 C1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPMB1 GM1 S1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPMC1 GM1 R1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNMG1 GBM1 GM1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPMG1 GBM1 GM1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNMA2 GM2 C2 am2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNMB2 am2 S2 bm2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNMC2 bm2 R2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPMA2 GM2 C2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPMB2 GM2 S2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPMC2 GM2 R2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNMG2 GBM2 GM2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPMG2 GBM2 GM2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
* MASTER DATA
MNMZR1 ZM1 R1 zmn1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNMZD1 zmn1 D1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNMZS1 zmn1 SBN1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MPMZR1 ZM1 R1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPMZD1 zmp1 D1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPMZS1 ZM1 SBN1 zmp1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MNMZR2 ZM2 R2 zmn2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNMZD2 zmn2 D2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNMZS2 zmn2 SBN2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MPMZR2 ZM2 R2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPMZD2 zmp2 D2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPMZS2 ZM2 SBN2 zmp2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
* MASTER WRITERS
MPMD1 pm1 ZM1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MPME1 XM1 GBM1 pm1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MNME1 XM1 GM1 nm1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
MNMD1 nm1 ZM1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
MPMD2 pm2 ZM2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MPME2 XM3 GBM2 pm2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MNME2 XM3 GM2 nm2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
MNMD2 nm2 ZM2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
* MASTER DICE
MPM1 XM1 XM4 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_xw l=jx_dfdiceff_1_l_xw ng=1
MNM1 XM1 XM2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_xw l=jx_dfdiceff_1_l_xw ng=1
MPM2 XM2 XM1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_x l=0.13u ng=1
MNM2 XM2 XM3 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_x l=0.13u ng=1
MPM3 XM3 XM2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_xw l=jx_dfdiceff_1_l_xw ng=1
MNM3 XM3 XM4 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_xw l=jx_dfdiceff_1_l_xw ng=1
MPM4 XM4 XM3 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_x l=0.13u ng=1
MNM4 XM4 XM1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_x l=0.13u ng=1
* SLAVE PHASES
MNCB1 CB1 C1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPCB1 CB1 C1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNSA1 GS1 CB1 as1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNSB1 as1 S1 bs1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNSC1 bs1 R1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPSA1 GS1 CB1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPSB1 GS1 S1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPSC1 GS1 R1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNSG1 GBS1 GS1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPSG1 GBS1 GS1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNCB2 CB2 C2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPCB2 CB2 C2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNSA2 GS2 CB2 as2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNSB2 as2 S2 bs2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MNSC2 bs2 R2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPSA2 GS2 CB2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPSB2 GS2 S2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MPSC2 GS2 R2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
MNSG2 GBS2 GS2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_ph l=0.13u ng=1
MPSG2 GBS2 GS2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_ph l=0.13u ng=1
* SLAVE DATA
MNSZR1 ZS1 R1 zsn1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNSZD1 zsn1 XM1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNSZS1 zsn1 SX1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MPSZR1 ZS1 R1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPSZD1 zsp1 XM1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPSZS1 ZS1 SX1 zsp1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MNSZR2 ZS2 R2 zsn2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNSZD2 zsn2 XM3 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MNSZS2 zsn2 SX2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_z l=0.13u ng=1
MPSZR2 ZS2 R2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPSZD2 zsp2 XM3 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
MPSZS2 ZS2 SX2 zsp2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_z l=0.13u ng=1
* SLAVE WRITERS
MPSD1 ps1 ZS1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MPSE1 XS1 GBS1 ps1 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MNSE1 XS1 GS1 ns1 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
MNSD1 ns1 ZS1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
MPSD2 ps2 ZS2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MPSE2 XS3 GBS2 ps2 VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_w l=0.13u ng=1
MNSE2 XS3 GS2 ns2 VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
MNSD2 ns2 ZS2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_w l=0.13u ng=1
* SLAVE DICE
MPS1 XS1 XS4 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_xw l=jx_dfdiceff_1_l_xw ng=1
MNS1 XS1 XS2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_xw l=jx_dfdiceff_1_l_xw ng=1
MPS2 XS2 XS1 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_x l=0.13u ng=1
MNS2 XS2 XS3 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_x l=0.13u ng=1
MPS3 XS3 XS2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_xw l=jx_dfdiceff_1_l_xw ng=1
MNS3 XS3 XS4 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_xw l=jx_dfdiceff_1_l_xw ng=1
MPS4 XS4 XS3 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_x l=0.13u ng=1
MNS4 XS4 XS1 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_x l=0.13u ng=1
* OUTPUT
MNQ Q XS2 VSS VSS sg13_lv_nmos m=1 w=jx_dfdiceff_1_wn_q l=0.13u ng=1
MPQ Q XS2 VDD VDD sg13_lv_pmos m=1 w=jx_dfdiceff_1_wp_q l=0.13u ng=1
.ENDS
