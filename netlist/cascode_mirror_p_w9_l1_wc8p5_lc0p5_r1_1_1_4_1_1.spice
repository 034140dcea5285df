* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1 G GC S D0 D1 D2 D3 D4 D5 B
XMDM_1 B B B B sg13_lv_pmos w=18u l=1u ng=2
XMM3_1 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM0_1 N0 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM1_1 N1 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_2 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM2_1 N2 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM4_1 N4 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_3 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM5_1 N5 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_4 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_5 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM5_2 N5 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_6 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM4_2 N4 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM2_2 N2 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_7 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM1_2 N1 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM0_2 N0 G S B sg13_lv_pmos w=18u l=1u ng=2
XMM3_8 N3 G S B sg13_lv_pmos w=18u l=1u ng=2
XMDM_2 B B B B sg13_lv_pmos w=18u l=1u ng=2
XMDC_1 B B B B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_1 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC0_1 D0 GC N0 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC1_1 D1 GC N1 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_2 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC2_1 D2 GC N2 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC4_1 D4 GC N4 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_3 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC5_1 D5 GC N5 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_4 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_5 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC5_2 D5 GC N5 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_6 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC4_2 D4 GC N4 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC2_2 D2 GC N2 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_7 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC1_2 D1 GC N1 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC0_2 D0 GC N0 B sg13_lv_pmos w=17u l=0.5u ng=2
XMC3_8 D3 GC N3 B sg13_lv_pmos w=17u l=0.5u ng=2
XMDC_2 B B B B sg13_lv_pmos w=17u l=0.5u ng=2
.ends cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1
