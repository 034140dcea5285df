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
