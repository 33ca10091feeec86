* sg13g2_inv_8 with both gate-series sources wired as aged but set to 0 V
.subckt sg13g2_inv_8 Y A VDD VSS
XN0 Y A_bti_XN0 VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1
XP0 Y A_bti_XP0 VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1
VBTI_XN0 A A_bti_XN0 DC 0.000000e+00
VBTI_XP0 A_bti_XP0 A DC 0.000000e+00
.ends
