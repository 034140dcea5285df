* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cap_array_u6_cax8_cbx6_ccx6_d1 CAP_T CAP_B CAM_T CAM_B CBP_T CBP_B CBM_T CBM_B CCP_T CCP_B CCM_T CCM_B VSS
XCD_1 VSS VSS cap_cmim w=6u l=6u
XCD_2 VSS VSS cap_cmim w=6u l=6u
XCD_3 VSS VSS cap_cmim w=6u l=6u
XCD_4 VSS VSS cap_cmim w=6u l=6u
XCD_5 VSS VSS cap_cmim w=6u l=6u
XCD_6 VSS VSS cap_cmim w=6u l=6u
XCD_7 VSS VSS cap_cmim w=6u l=6u
XCD_8 VSS VSS cap_cmim w=6u l=6u
XCD_9 VSS VSS cap_cmim w=6u l=6u
XCD_10 VSS VSS cap_cmim w=6u l=6u
XCCAP_1 CAP_T CAP_B cap_cmim w=6u l=6u
XCCAM_1 CAM_T CAM_B cap_cmim w=6u l=6u
XCCBP_1 CBP_T CBP_B cap_cmim w=6u l=6u
XCCBM_1 CBM_T CBM_B cap_cmim w=6u l=6u
XCCAM_2 CAM_T CAM_B cap_cmim w=6u l=6u
XCCAP_2 CAP_T CAP_B cap_cmim w=6u l=6u
XCCCM_1 CCM_T CCM_B cap_cmim w=6u l=6u
XCD_11 VSS VSS cap_cmim w=6u l=6u
XCD_12 VSS VSS cap_cmim w=6u l=6u
XCCCP_1 CCP_T CCP_B cap_cmim w=6u l=6u
XCCCM_2 CCM_T CCM_B cap_cmim w=6u l=6u
XCD_13 VSS VSS cap_cmim w=6u l=6u
XCCAP_3 CAP_T CAP_B cap_cmim w=6u l=6u
XCCCP_2 CCP_T CCP_B cap_cmim w=6u l=6u
XCCBM_2 CBM_T CBM_B cap_cmim w=6u l=6u
XCCBP_2 CBP_T CBP_B cap_cmim w=6u l=6u
XCD_14 VSS VSS cap_cmim w=6u l=6u
XCD_15 VSS VSS cap_cmim w=6u l=6u
XCCAM_3 CAM_T CAM_B cap_cmim w=6u l=6u
XCCBP_3 CBP_T CBP_B cap_cmim w=6u l=6u
XCCBM_3 CBM_T CBM_B cap_cmim w=6u l=6u
XCCCP_3 CCP_T CCP_B cap_cmim w=6u l=6u
XCCAM_4 CAM_T CAM_B cap_cmim w=6u l=6u
XCCAP_4 CAP_T CAP_B cap_cmim w=6u l=6u
XCCCM_3 CCM_T CCM_B cap_cmim w=6u l=6u
XCD_16 VSS VSS cap_cmim w=6u l=6u
XCD_17 VSS VSS cap_cmim w=6u l=6u
XCCCM_4 CCM_T CCM_B cap_cmim w=6u l=6u
XCCAP_5 CAP_T CAP_B cap_cmim w=6u l=6u
XCCAM_5 CAM_T CAM_B cap_cmim w=6u l=6u
XCCCP_4 CCP_T CCP_B cap_cmim w=6u l=6u
XCCBM_4 CBM_T CBM_B cap_cmim w=6u l=6u
XCCBP_4 CBP_T CBP_B cap_cmim w=6u l=6u
XCCAM_6 CAM_T CAM_B cap_cmim w=6u l=6u
XCD_18 VSS VSS cap_cmim w=6u l=6u
XCD_19 VSS VSS cap_cmim w=6u l=6u
XCCBP_5 CBP_T CBP_B cap_cmim w=6u l=6u
XCCBM_5 CBM_T CBM_B cap_cmim w=6u l=6u
XCCCP_5 CCP_T CCP_B cap_cmim w=6u l=6u
XCCAP_6 CAP_T CAP_B cap_cmim w=6u l=6u
XCD_20 VSS VSS cap_cmim w=6u l=6u
XCCCM_5 CCM_T CCM_B cap_cmim w=6u l=6u
XCCCP_6 CCP_T CCP_B cap_cmim w=6u l=6u
XCD_21 VSS VSS cap_cmim w=6u l=6u
XCD_22 VSS VSS cap_cmim w=6u l=6u
XCCCM_6 CCM_T CCM_B cap_cmim w=6u l=6u
XCCAP_7 CAP_T CAP_B cap_cmim w=6u l=6u
XCCAM_7 CAM_T CAM_B cap_cmim w=6u l=6u
XCCBM_6 CBM_T CBM_B cap_cmim w=6u l=6u
XCCBP_6 CBP_T CBP_B cap_cmim w=6u l=6u
XCCAM_8 CAM_T CAM_B cap_cmim w=6u l=6u
XCCAP_8 CAP_T CAP_B cap_cmim w=6u l=6u
XCD_23 VSS VSS cap_cmim w=6u l=6u
XCD_24 VSS VSS cap_cmim w=6u l=6u
XCD_25 VSS VSS cap_cmim w=6u l=6u
XCD_26 VSS VSS cap_cmim w=6u l=6u
XCD_27 VSS VSS cap_cmim w=6u l=6u
XCD_28 VSS VSS cap_cmim w=6u l=6u
XCD_29 VSS VSS cap_cmim w=6u l=6u
XCD_30 VSS VSS cap_cmim w=6u l=6u
XCD_31 VSS VSS cap_cmim w=6u l=6u
XCD_32 VSS VSS cap_cmim w=6u l=6u
.ends cap_array_u6_cax8_cbx6_ccx6_d1
