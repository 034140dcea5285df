* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cap_array_u6_cx4_d1 CP_T CP_B CM_T CM_B VSS
XCD_1 VSS VSS cap_cmim w=6u l=6u
XCD_2 VSS VSS cap_cmim w=6u l=6u
XCD_3 VSS VSS cap_cmim w=6u l=6u
XCD_4 VSS VSS cap_cmim w=6u l=6u
XCD_5 VSS VSS cap_cmim w=6u l=6u
XCD_6 VSS VSS cap_cmim w=6u l=6u
XCCP_1 CP_T CP_B cap_cmim w=6u l=6u
XCCM_1 CM_T CM_B cap_cmim w=6u l=6u
XCCM_2 CM_T CM_B cap_cmim w=6u l=6u
XCD_7 VSS VSS cap_cmim w=6u l=6u
XCD_8 VSS VSS cap_cmim w=6u l=6u
XCCP_2 CP_T CP_B cap_cmim w=6u l=6u
XCD_9 VSS VSS cap_cmim w=6u l=6u
XCCP_3 CP_T CP_B cap_cmim w=6u l=6u
XCD_10 VSS VSS cap_cmim w=6u l=6u
XCD_11 VSS VSS cap_cmim w=6u l=6u
XCCM_3 CM_T CM_B cap_cmim w=6u l=6u
XCCM_4 CM_T CM_B cap_cmim w=6u l=6u
XCCP_4 CP_T CP_B cap_cmim w=6u l=6u
XCD_12 VSS VSS cap_cmim w=6u l=6u
XCD_13 VSS VSS cap_cmim w=6u l=6u
XCD_14 VSS VSS cap_cmim w=6u l=6u
XCD_15 VSS VSS cap_cmim w=6u l=6u
XCD_16 VSS VSS cap_cmim w=6u l=6u
XCD_17 VSS VSS cap_cmim w=6u l=6u
.ends cap_array_u6_cx4_d1
