* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cmos_switch_wn4_ln0p13_wp8_lp0p13 A B PH PHB VDD VSS
XMN B PH A VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNDA A PHB A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMNDB B PHB B VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP B PHB A VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMPDA A PH A VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMPDB B PH B VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends cmos_switch_wn4_ln0p13_wp8_lp0p13
