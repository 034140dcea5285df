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
