* Written by matchcells (matchcells.blocks.biquad); rebuild with make views, do not edit.
.subckt biquad VDD VSS CLK INP INM OUTP OUTM VCM VCMI IBIAS
* clock phases from CLK
XCLK VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB clockgen
* bias: IBIAS into the NMOS mirror, whose outputs feed the PMOS reference and its
* cascode gate diode; the PMOS mirror sources one copy into each OTA
XBN NBG IBIAS VSS IBIAS PBG PCG NBG NB1 NB2 VSS cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps
XBP PBG PCG VDD PBG IB1 IB2 VDD cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1
XMPC PCG PCG VDD VDD sg13_lv_pmos w=1.91u l=0.5u ng=1
* OTA1 integrates on CA, OTA2 on CB; each summing node is the input fed back from its output
XOTA1 VDD VSS S1M S1P V1P V1M VCM IB1 PH1 PH1B PH2 PH2B ota
XOTA2 VDD VSS S2M S2P OUTP OUTM VCM IB2 PH1 PH1B PH2 PH2B ota
* capacitor arrays: top plates on the summing side, bottom plates on the signal side
XARR1 S1P V1P S1M V1M T121P BC1P T121M BC1M T121P BC3P T121M BC3M VSS cap_array_u8p5_cax12_c1x2_c3x2_d1_st
XARR2 S2P OUTP S2M OUTM T222P BC2P T222M BC2M T222P BC4P T222M BC4M VSS cap_array_u8p5_cbx10_c2x8_c4x6_d1_st
* bottom plates: CmosSwitch to the source on the sample phase, to VCM on the other
XSSC1P BC1P INM PH2 PH2B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSVC1P BC1P VCM PH1 PH1B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSSC1M BC1M INP PH2 PH2B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSVC1M BC1M VCM PH1 PH1B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSSC3P BC3P OUTP PH2 PH2B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSVC3P BC3P VCM PH1 PH1B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSSC3M BC3M OUTM PH2 PH2B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSVC3M BC3M VCM PH1 PH1B VDD VSS cmos_switch_wn1_ln0p13_wp2_lp0p13
XSSC2P BC2P V1P PH2 PH2B VDD VSS cmos_switch_wn2p5_ln0p13_wp5_lp0p13
XSVC2P BC2P VCM PH1 PH1B VDD VSS cmos_switch_wn2p5_ln0p13_wp5_lp0p13
XSSC2M BC2M V1M PH2 PH2B VDD VSS cmos_switch_wn2p5_ln0p13_wp5_lp0p13
XSVC2M BC2M VCM PH1 PH1B VDD VSS cmos_switch_wn2p5_ln0p13_wp5_lp0p13
XSSC4P BC4P OUTP PH2 PH2B VDD VSS cmos_switch_wn2_ln0p13_wp4_lp0p13
XSVC4P BC4P VCM PH1 PH1B VDD VSS cmos_switch_wn2_ln0p13_wp4_lp0p13
XSSC4M BC4M OUTM PH2 PH2B VDD VSS cmos_switch_wn2_ln0p13_wp4_lp0p13
XSVC4M BC4M VCM PH1 PH1B VDD VSS cmos_switch_wn2_ln0p13_wp4_lp0p13
* top plates: nmos_switch to the summing node or VCMI, on the early phases
XSTT121P T121P S1P PH1E PH1EB VSS nmos_switch_w1_l0p13
XSIT121P T121P VCMI PH2E PH2EB VSS nmos_switch_w1_l0p13
XSTT121M T121M S1M PH1E PH1EB VSS nmos_switch_w1_l0p13
XSIT121M T121M VCMI PH2E PH2EB VSS nmos_switch_w1_l0p13
XSTT222P T222P S2P PH2E PH2EB VSS nmos_switch_w2_l0p13
XSIT222P T222P VCMI PH1E PH1EB VSS nmos_switch_w2_l0p13
XSTT222M T222M S2M PH2E PH2EB VSS nmos_switch_w2_l0p13
XSIT222M T222M VCMI PH1E PH1EB VSS nmos_switch_w2_l0p13
.ends biquad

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

* Written by matchcells (matchcells.blocks.clockgen); rebuild with make views, do not edit.
.subckt clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
XMNOR1_NA N1 CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMNOR1_NB N1 PH2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMNOR1_PA NOR1M CKB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XMNOR1_PB N1 PH2 NOR1M VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XMD1A_N DA1 N1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD1A_P DA1 N1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMD1B_N DB1 DA1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD1B_P DB1 DA1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMS1E_N EN1 DB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMS1E_P EN1 DB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMD1C_N DC1 EN1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD1C_P DC1 EN1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMD1D_N DD1 DC1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD1D_P DD1 DC1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMS1P_N P1 DD1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMS1P_P P1 DD1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMTPH1E_N TPH1E VDD EN1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTPH1E_P TPH1E VSS EN1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMBPH1E_N BPH1E EN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMBPH1E_P BPH1E EN1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMGPH1E_N PH1E TPH1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMGPH1E_P PH1E TPH1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMGPH1EB_N PH1EB BPH1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMGPH1EB_P PH1EB BPH1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMTPH1_N TPH1 VDD P1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTPH1_P TPH1 VSS P1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMBPH1_N BPH1 P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMBPH1_P BPH1 P1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMGPH1B_N PH1B TPH1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMGPH1B_P PH1B TPH1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMGPH1_N PH1 BPH1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMGPH1_P PH1 BPH1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMI1_N CKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMI1_P CKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMI2_N CK CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMI2_P CK CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMNOR2_NA N2 CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMNOR2_NB N2 PH1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMNOR2_PA NOR2M CK VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XMNOR2_PB N2 PH1 NOR2M VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XMD2A_N DA2 N2 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD2A_P DA2 N2 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMD2B_N DB2 DA2 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD2B_P DB2 DA2 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMS2E_N EN2 DB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMS2E_P EN2 DB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMD2C_N DC2 EN2 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD2C_P DC2 EN2 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMD2D_N DD2 DC2 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMD2D_P DD2 DC2 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMS2P_N P2 DD2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMS2P_P P2 DD2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMTPH2E_N TPH2E VDD EN2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTPH2E_P TPH2E VSS EN2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMBPH2E_N BPH2E EN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMBPH2E_P BPH2E EN2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMGPH2E_N PH2E TPH2E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMGPH2E_P PH2E TPH2E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMGPH2EB_N PH2EB BPH2E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMGPH2EB_P PH2EB BPH2E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMTPH2_N TPH2 VDD P2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTPH2_P TPH2 VSS P2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMBPH2_N BPH2 P2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMBPH2_P BPH2 P2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMGPH2B_N PH2B TPH2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMGPH2B_P PH2B TPH2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMGPH2_N PH2 BPH2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMGPH2_P PH2 BPH2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
.ends clockgen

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

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cap_array_u8p5_cax12_c1x2_c3x2_d1_st CAP_T CAP_B CAM_T CAM_B C1P_T C1P_B C1M_T C1M_B C3P_T C3P_B C3M_T C3M_B VSS
XCD_1 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_2 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_3 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_4 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_5 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_6 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_7 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_8 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_9 VSS VSS cap_cmim w=8.5u l=8.5u
XCCAP_1 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCCAM_1 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCD_10 VSS VSS cap_cmim w=8.5u l=8.5u
XCCAM_2 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAP_2 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCD_11 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_12 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_13 VSS VSS cap_cmim w=8.5u l=8.5u
XCCAP_3 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCCAM_3 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCC1P_1 C1P_T C1P_B cap_cmim w=8.5u l=8.5u
XCCAM_4 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAP_4 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCC3M_1 C3M_T C3M_B cap_cmim w=8.5u l=8.5u
XCD_14 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_15 VSS VSS cap_cmim w=8.5u l=8.5u
XCC1M_1 C1M_T C1M_B cap_cmim w=8.5u l=8.5u
XCCAP_5 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCCAM_5 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAM_6 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAP_6 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCC3P_1 C3P_T C3P_B cap_cmim w=8.5u l=8.5u
XCD_16 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_17 VSS VSS cap_cmim w=8.5u l=8.5u
XCC3P_2 C3P_T C3P_B cap_cmim w=8.5u l=8.5u
XCCAP_7 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCCAM_7 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAM_8 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAP_8 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCC1M_2 C1M_T C1M_B cap_cmim w=8.5u l=8.5u
XCD_18 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_19 VSS VSS cap_cmim w=8.5u l=8.5u
XCC3M_2 C3M_T C3M_B cap_cmim w=8.5u l=8.5u
XCCAP_9 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCCAM_9 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCC1P_2 C1P_T C1P_B cap_cmim w=8.5u l=8.5u
XCCAM_10 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAP_10 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCD_20 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_21 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_22 VSS VSS cap_cmim w=8.5u l=8.5u
XCCAP_11 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCCAM_11 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCD_23 VSS VSS cap_cmim w=8.5u l=8.5u
XCCAM_12 CAM_T CAM_B cap_cmim w=8.5u l=8.5u
XCCAP_12 CAP_T CAP_B cap_cmim w=8.5u l=8.5u
XCD_24 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_25 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_26 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_27 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_28 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_29 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_30 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_31 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_32 VSS VSS cap_cmim w=8.5u l=8.5u
.ends cap_array_u8p5_cax12_c1x2_c3x2_d1_st

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cap_array_u8p5_cbx10_c2x8_c4x6_d1_st CBP_T CBP_B CBM_T CBM_B C2P_T C2P_B C2M_T C2M_B C4P_T C4P_B C4M_T C4M_B VSS
XCD_1 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_2 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_3 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_4 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_5 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_6 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_7 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_8 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_9 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_10 VSS VSS cap_cmim w=8.5u l=8.5u
XCCBP_1 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCCBM_1 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCC2P_1 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCC2M_1 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCCBM_2 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCCBP_2 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCC2M_2 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCD_11 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_12 VSS VSS cap_cmim w=8.5u l=8.5u
XCC4P_1 C4P_T C4P_B cap_cmim w=8.5u l=8.5u
XCC4M_1 C4M_T C4M_B cap_cmim w=8.5u l=8.5u
XCCBP_3 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCCBM_3 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCC2P_2 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCC4M_2 C4M_T C4M_B cap_cmim w=8.5u l=8.5u
XCC4P_2 C4P_T C4P_B cap_cmim w=8.5u l=8.5u
XCD_13 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_14 VSS VSS cap_cmim w=8.5u l=8.5u
XCC2P_3 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCC2M_3 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCC4P_3 C4P_T C4P_B cap_cmim w=8.5u l=8.5u
XCCBP_4 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCCBM_4 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCCBP_5 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCC2M_4 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCD_15 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_16 VSS VSS cap_cmim w=8.5u l=8.5u
XCCBM_5 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCC4M_3 C4M_T C4M_B cap_cmim w=8.5u l=8.5u
XCC2P_4 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCD_17 VSS VSS cap_cmim w=8.5u l=8.5u
XCC2P_5 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCC4M_4 C4M_T C4M_B cap_cmim w=8.5u l=8.5u
XCCBM_6 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCD_18 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_19 VSS VSS cap_cmim w=8.5u l=8.5u
XCC2M_5 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCCBP_6 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCCBM_7 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCCBP_7 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCC4P_4 C4P_T C4P_B cap_cmim w=8.5u l=8.5u
XCC2M_6 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCC2P_6 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCD_20 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_21 VSS VSS cap_cmim w=8.5u l=8.5u
XCC4P_5 C4P_T C4P_B cap_cmim w=8.5u l=8.5u
XCC4M_5 C4M_T C4M_B cap_cmim w=8.5u l=8.5u
XCC2P_7 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCCBM_8 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCCBP_8 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCC4M_6 C4M_T C4M_B cap_cmim w=8.5u l=8.5u
XCC4P_6 C4P_T C4P_B cap_cmim w=8.5u l=8.5u
XCD_22 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_23 VSS VSS cap_cmim w=8.5u l=8.5u
XCC2M_7 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCCBP_9 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCCBM_9 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCC2M_8 C2M_T C2M_B cap_cmim w=8.5u l=8.5u
XCC2P_8 C2P_T C2P_B cap_cmim w=8.5u l=8.5u
XCCBM_10 CBM_T CBM_B cap_cmim w=8.5u l=8.5u
XCCBP_10 CBP_T CBP_B cap_cmim w=8.5u l=8.5u
XCD_24 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_25 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_26 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_27 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_28 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_29 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_30 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_31 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_32 VSS VSS cap_cmim w=8.5u l=8.5u
XCD_33 VSS VSS cap_cmim w=8.5u l=8.5u
.ends cap_array_u8p5_cbx10_c2x8_c4x6_d1_st

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1 G GC S D0 D1 D2 B
XMDM_1 B B B B sg13_lv_pmos w=18u l=1u ng=2
XMM0_1 N0 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM1_1 N1 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM2_1 N2 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM2_2 N2 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM1_2 N1 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM0_2 N0 G S B sg13_lv_pmos w=18u l=1u ng=2
XMDM_2 B B B B sg13_lv_pmos w=18u l=1u ng=2
XMDC_1 B B B B sg13_lv_pmos w=17u l=0.5u ng=2
XMC0_1 D0 GC N0 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC1_1 D1 GC N1 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC2_1 D2 GC N2 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC2_2 D2 GC N2 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC1_2 D1 GC N1 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC0_2 D0 GC N0 B sg13_lv_pmos w=17u l=0.5u ng=2
XMDC_2 B B B B sg13_lv_pmos w=17u l=0.5u ng=2
.ends cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cmos_switch_wn2p5_ln0p13_wp5_lp0p13 A B PH PHB VDD VSS
XMN B PH A VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMNDA A PHB A VSS sg13_lv_nmos w=1.25u l=0.13u ng=2
XMNDB B PHB B VSS sg13_lv_nmos w=1.25u l=0.13u ng=2
XMP B PHB A VDD sg13_lv_pmos w=5u l=0.13u ng=2
XMPDA A PH A VDD sg13_lv_pmos w=2.5u l=0.13u ng=2
XMPDB B PH B VDD sg13_lv_pmos w=2.5u l=0.13u ng=2
.ends cmos_switch_wn2p5_ln0p13_wp5_lp0p13

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cmos_switch_wn2_ln0p13_wp4_lp0p13 A B PH PHB VDD VSS
XMN B PH A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMNDA A PHB A VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMNDB B PHB B VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMP B PHB A VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMPDA A PH A VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMPDB B PH B VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends cmos_switch_wn2_ln0p13_wp4_lp0p13

* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt nmos_switch_w2_l0p13 A B PH PHB VSS
XMN B PH A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMNDA A PHB A VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMNDB B PHB B VSS sg13_lv_nmos w=1u l=0.13u ng=2
.ends nmos_switch_w2_l0p13
