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
