* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cc_pair_n_w4_l1_f4_1d D1 D2 G1 G2 S B
XMD1 B B B B sg13_lv_nmos w=8u l=1u ng=2
XMA1 D1 G1 S B sg13_lv_nmos w=8u l=1u ng=2
XMB1 D2 G2 S B sg13_lv_nmos w=8u l=1u ng=2
XMB2 D2 G2 S B sg13_lv_nmos w=8u l=1u ng=2
XMA2 D1 G1 S B sg13_lv_nmos w=8u l=1u ng=2
XMD2 B B B B sg13_lv_nmos w=8u l=1u ng=2
.ends cc_pair_n_w4_l1_f4_1d
