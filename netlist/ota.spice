* Written by matchcells (matchcells.blocks.ota); rebuild with make views, do not edit.
.subckt ota VDD VSS INP INM OUTP OUTM VCM IBIAS PH1 PH1B PH2 PH2B
* input pair M1 (INP) and M2 (INM)
XPAIR FM FP INP INM TAIL VDD cc_pair_p_w8p75_l1_f8_2d_u4
* folding sources M3/M4 under CMFB control, NMOS cascodes M5/M6 regulated by MA1/MA2
XFOLD VCMFB GAM GAP VSS OUTM OUTP FM FP VSS cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split_rp2
XBOOST GAM GAP FM FP VSS VSS cc_pair_n_w4_l1_f4_1d
* PMOS sources M9/M10, cascodes M7/M8, tail M0 and booster loads
XSRC VBP VCP VDD VBP OUTM OUTP TAIL GAM GAP VDD cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1
* bias reference: IBIAS through a self-biased cascode into the diode VBN, so the feeds'
* mirror devices sit at VBN like the folding sources, and nothing waits on another bias
XBIAS VBN IBIAS VSS IBIAS VBP VCP VBN NB1 NB2 VSS cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps
* PMOS cascode gate diode
XMCP VCP VCP VDD VDD sg13_lv_pmos w=1.91u l=0.5u ng=1
* switched-capacitor common-mode feedback
XCAPS VCMFB OUTP VCMFB OUTM XSP YSP XSM YSM VSS cap_array_u4p25_ccx4_csx2_d1
XS1P YSP VCM PH1 PH1B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XS1M YSM VCM PH1 PH1B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XS2P YSP OUTP PH2 PH2B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XS2M YSM OUTM PH2 PH2B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XS3P XSP VBN PH1 PH1B VSS nmos_switch_w1_l0p13
XS3M XSM VBN PH1 PH1B VSS nmos_switch_w1_l0p13
XS4P XSP VCMFB PH2 PH2B VSS nmos_switch_w1_l0p13
XS4M XSM VCMFB PH2 PH2B VSS nmos_switch_w1_l0p13
.ends ota

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cc_pair_p_w8p75_l1_f8_2d_u4 D1 D2 G1 G2 S B
XMD1 B B B B sg13_lv_pmos w=35u l=1u ng=4
XMA1 D1 G1 S B sg13_lv_pmos w=35u l=1u ng=4
XMB1 D2 G2 S B sg13_lv_pmos w=35u l=1u ng=4
XMD2 B B B B sg13_lv_pmos w=35u l=1u ng=4
XMD3 B B B B sg13_lv_pmos w=35u l=1u ng=4
XMB2 D2 G2 S B sg13_lv_pmos w=35u l=1u ng=4
XMA2 D1 G1 S B sg13_lv_pmos w=35u l=1u ng=4
XMD4 B B B B sg13_lv_pmos w=35u l=1u ng=4
.ends cc_pair_p_w8p75_l1_f8_2d_u4

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split_rp2 G GC0 GC1 S D0 D1 N0 N1 B
XMDM_1 B B B B sg13_lv_nmos w=12u l=2u ng=2
XMM0_1 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM1_1 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM0_2 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM1_2 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM0_3 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM1_3 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMDM_2 B B B B sg13_lv_nmos w=12u l=2u ng=2
XMDC_1 B B B B sg13_lv_nmos w=3.34u l=1u ng=2
XMC0_1 D0 GC0 N0 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC1_1 D1 GC1 N1 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC0_2 D0 GC0 N0 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC1_2 D1 GC1 N1 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC0_3 D0 GC0 N0 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC1_3 D1 GC1 N1 B sg13_lv_nmos w=3.34u l=1u ng=2
XMDC_2 B B B B sg13_lv_nmos w=3.34u l=1u ng=2
XMDM_3 B B B B sg13_lv_nmos w=12u l=2u ng=2
XMM1_4 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM0_4 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM1_5 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM0_5 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM1_6 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM0_6 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMDM_4 B B B B sg13_lv_nmos w=12u l=2u ng=2
XMDC_3 B B B B sg13_lv_nmos w=3.34u l=1u ng=2
XMC1_4 D1 GC1 N1 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC0_4 D0 GC0 N0 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC1_5 D1 GC1 N1 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC0_5 D0 GC0 N0 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC1_6 D1 GC1 N1 B sg13_lv_nmos w=3.34u l=1u ng=2
XMC0_6 D0 GC0 N0 B sg13_lv_nmos w=3.34u l=1u ng=2
XMDC_4 B B B B sg13_lv_nmos w=3.34u l=1u ng=2
.ends cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split_rp2

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cc_pair_n_w4_l1_f4_1d D1 D2 G1 G2 S B
XMD1 B B B B sg13_lv_nmos w=8u l=1u ng=2
XMA1 D1 G1 S B sg13_lv_nmos w=8u l=1u ng=2
XMB1 D2 G2 S B sg13_lv_nmos w=8u l=1u ng=2
XMB2 D2 G2 S B sg13_lv_nmos w=8u l=1u ng=2
XMA2 D1 G1 S B sg13_lv_nmos w=8u l=1u ng=2
XMD2 B B B B sg13_lv_nmos w=8u l=1u ng=2
.ends cc_pair_n_w4_l1_f4_1d

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1 G GC S D0 D1 D2 D3 D4 D5 B
XMDM_1 B B B B sg13_lv_pmos w=18u l=1u ng=2
XMM3_1 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM0_1 N0 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM1_1 N1 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_2 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM2_1 N2 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM4_1 N4 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_3 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM5_1 N5 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_4 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_5 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM5_2 N5 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_6 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM4_2 N4 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM2_2 N2 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_7 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM1_2 N1 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM0_2 N0 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_8 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMDM_2 B B B B sg13_lv_pmos w=18u l=1u ng=2
XMDC_1 B B B B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_1 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC0_1 D0 GC N0 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC1_1 D1 GC N1 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_2 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC2_1 D2 GC N2 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC4_1 D4 GC N4 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_3 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC5_1 D5 GC N5 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_4 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_5 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC5_2 D5 GC N5 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_6 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC4_2 D4 GC N4 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC2_2 D2 GC N2 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_7 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC1_2 D1 GC N1 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC0_2 D0 GC N0 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_8 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMDC_2 B B B B sg13_lv_pmos w=17u l=0.5u ng=2
.ends cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps G GC S D0 D1 D2 N0 N1 N2 B
XMDM_1 B B B B sg13_lv_nmos w=12u l=2u ng=2
XMM0_1 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM1_1 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM2_1 N2 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM2_2 N2 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM1_2 N1 G S B sg13_lv_nmos w=12u l=2u ng=2
XMM0_2 N0 G S B sg13_lv_nmos w=12u l=2u ng=2
XMDM_2 B B B B sg13_lv_nmos w=12u l=2u ng=2
XMDC_1 B B B B sg13_lv_nmos w=12u l=1u ng=2
XMC0_1 D0 GC N0 B sg13_lv_nmos w=12u l=1u ng=2
XMC1_1 D1 GC N1 B sg13_lv_nmos w=12u l=1u ng=2
XMC2_1 D2 GC N2 B sg13_lv_nmos w=12u l=1u ng=2
XMC2_2 D2 GC N2 B sg13_lv_nmos w=12u l=1u ng=2
XMC1_2 D1 GC N1 B sg13_lv_nmos w=12u l=1u ng=2
XMC0_2 D0 GC N0 B sg13_lv_nmos w=12u l=1u ng=2
XMDC_2 B B B B sg13_lv_nmos w=12u l=1u ng=2
.ends cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cap_array_u4p25_ccx4_csx2_d1 CCP_T CCP_B CCM_T CCM_B CSP_T CSP_B CSM_T CSM_B VSS
XCD_1 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_2 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_3 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_4 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_5 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_6 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_7 VSS VSS cap_cmim w=4.25u l=4.25u
XCCCP_1 CCP_T CCP_B cap_cmim w=4.25u l=4.25u
XCCCM_1 CCM_T CCM_B cap_cmim w=4.25u l=4.25u
XCCCM_2 CCM_T CCM_B cap_cmim w=4.25u l=4.25u
XCCCP_2 CCP_T CCP_B cap_cmim w=4.25u l=4.25u
XCD_8 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_9 VSS VSS cap_cmim w=4.25u l=4.25u
XCCSP_1 CSP_T CSP_B cap_cmim w=4.25u l=4.25u
XCCSM_1 CSM_T CSM_B cap_cmim w=4.25u l=4.25u
XCCSM_2 CSM_T CSM_B cap_cmim w=4.25u l=4.25u
XCCSP_2 CSP_T CSP_B cap_cmim w=4.25u l=4.25u
XCD_10 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_11 VSS VSS cap_cmim w=4.25u l=4.25u
XCCCP_3 CCP_T CCP_B cap_cmim w=4.25u l=4.25u
XCCCM_3 CCM_T CCM_B cap_cmim w=4.25u l=4.25u
XCCCM_4 CCM_T CCM_B cap_cmim w=4.25u l=4.25u
XCCCP_4 CCP_T CCP_B cap_cmim w=4.25u l=4.25u
XCD_12 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_13 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_14 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_15 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_16 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_17 VSS VSS cap_cmim w=4.25u l=4.25u
XCD_18 VSS VSS cap_cmim w=4.25u l=4.25u
.ends cap_array_u4p25_ccx4_csx2_d1

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cmos_switch_wn1_ln0p13_wp2_lp0p13 A B PH PHB VDD VSS
XMN B PH A VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMNDA A PHB A VSS sg13_lv_nmos w=0.5u l=0.13u ng=2
XMNDB B PHB B VSS sg13_lv_nmos w=0.5u l=0.13u ng=2
XMP B PHB A VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMPDA A PH A VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMPDB B PH B VDD sg13_lv_pmos w=1u l=0.13u ng=2
.ends cmos_switch_wn1_ln0p13_wp2_lp0p13

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt nmos_switch_w1_l0p13 A B PH PHB VSS
XMN B PH A VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMNDA A PHB A VSS sg13_lv_nmos w=0.5u l=0.13u ng=2
XMNDB B PHB B VSS sg13_lv_nmos w=0.5u l=0.13u ng=2
.ends nmos_switch_w1_l0p13
