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
