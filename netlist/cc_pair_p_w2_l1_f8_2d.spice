* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cc_pair_p_w2_l1_f8_2d D1 D2 G1 G2 S B
XMD1 B B B B sg13_lv_pmos w=4u l=1u ng=2
XMA1 D1 G1 S B sg13_lv_pmos w=4u l=1u ng=2
XMB1 D2 G2 S B sg13_lv_pmos w=4u l=1u ng=2
XMA2 D1 G1 S B sg13_lv_pmos w=4u l=1u ng=2
XMB2 D2 G2 S B sg13_lv_pmos w=4u l=1u ng=2
XMD2 B B B B sg13_lv_pmos w=4u l=1u ng=2
XMD3 B B B B sg13_lv_pmos w=4u l=1u ng=2
XMB3 D2 G2 S B sg13_lv_pmos w=4u l=1u ng=2
XMA3 D1 G1 S B sg13_lv_pmos w=4u l=1u ng=2
XMB4 D2 G2 S B sg13_lv_pmos w=4u l=1u ng=2
XMA4 D1 G1 S B sg13_lv_pmos w=4u l=1u ng=2
XMD4 B B B B sg13_lv_pmos w=4u l=1u ng=2
.ends cc_pair_p_w2_l1_f8_2d
