* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt nmos_switch_w1_l0p13 A B PH PHB VSS
XMN B PH A VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMNDA A PHB A VSS sg13_lv_nmos w=0.5u l=0.13u ng=2
XMNDB B PHB B VSS sg13_lv_nmos w=0.5u l=0.13u ng=2
.ends nmos_switch_w1_l0p13
