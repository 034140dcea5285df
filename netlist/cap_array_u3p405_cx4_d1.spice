* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cap_array_u3p405_cx4_d1 CP_T CP_B CM_T CM_B VSS
XCD_1 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_2 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_3 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_4 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_5 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_6 VSS VSS cap_cmim w=3.405u l=3.405u
XCCP_1 CP_T CP_B cap_cmim w=3.405u l=3.405u
XCCM_1 CM_T CM_B cap_cmim w=3.405u l=3.405u
XCCM_2 CM_T CM_B cap_cmim w=3.405u l=3.405u
XCD_7 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_8 VSS VSS cap_cmim w=3.405u l=3.405u
XCCP_2 CP_T CP_B cap_cmim w=3.405u l=3.405u
XCD_9 VSS VSS cap_cmim w=3.405u l=3.405u
XCCP_3 CP_T CP_B cap_cmim w=3.405u l=3.405u
XCD_10 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_11 VSS VSS cap_cmim w=3.405u l=3.405u
XCCM_3 CM_T CM_B cap_cmim w=3.405u l=3.405u
XCCM_4 CM_T CM_B cap_cmim w=3.405u l=3.405u
XCCP_4 CP_T CP_B cap_cmim w=3.405u l=3.405u
XCD_12 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_13 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_14 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_15 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_16 VSS VSS cap_cmim w=3.405u l=3.405u
XCD_17 VSS VSS cap_cmim w=3.405u l=3.405u
.ends cap_array_u3p405_cx4_d1
