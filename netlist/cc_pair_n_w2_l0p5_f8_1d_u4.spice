* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cc_pair_n_w2_l0p5_f8_1d_u4 D1 D2 G1 G2 S B
XMD1 B B B B sg13_lv_nmos w=8u l=0.5u ng=4
XMA1 D1 G1 S B sg13_lv_nmos w=8u l=0.5u ng=4
XMB1 D2 G2 S B sg13_lv_nmos w=8u l=0.5u ng=4
XMB2 D2 G2 S B sg13_lv_nmos w=8u l=0.5u ng=4
XMA2 D1 G1 S B sg13_lv_nmos w=8u l=0.5u ng=4
XMD2 B B B B sg13_lv_nmos w=8u l=0.5u ng=4
.ends cc_pair_n_w2_l0p5_f8_1d_u4
