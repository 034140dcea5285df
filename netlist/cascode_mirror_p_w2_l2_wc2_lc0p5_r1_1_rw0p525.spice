* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_rw0p525 G GC S D0 D1 B
XMDM_1 B B B B sg13_lv_pmos w=4u l=2u ng=2
XMM0_1 N0 G S B sg13_lv_pmos w=4u l=2u ng=2
XMM1_1 N1 G S B sg13_lv_pmos w=4u l=2u ng=2
XMM1_2 N1 G S B sg13_lv_pmos w=4u l=2u ng=2
XMM0_2 N0 G S B sg13_lv_pmos w=4u l=2u ng=2
XMDM_2 B B B B sg13_lv_pmos w=4u l=2u ng=2
XMDC_1 B B B B sg13_lv_pmos w=4u l=0.5u ng=2
XMC0_1 D0 GC N0 B sg13_lv_pmos w=4u l=0.5u ng=2
XMC1_1 D1 GC N1 B sg13_lv_pmos w=4u l=0.5u ng=2
XMC1_2 D1 GC N1 B sg13_lv_pmos w=4u l=0.5u ng=2
XMC0_2 D0 GC N0 B sg13_lv_pmos w=4u l=0.5u ng=2
XMDC_2 B B B B sg13_lv_pmos w=4u l=0.5u ng=2
.ends cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_rw0p525
