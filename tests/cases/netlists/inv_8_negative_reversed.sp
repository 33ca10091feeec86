* sg13g2_inv_8 with both gate-series sources wired the other way round and set
* negative, so each gate still sits on the aged side of its net
.subckt sg13g2_inv_8 Y A VDD VSS
XN0 Y A_bti_XN0 VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1
XP0 Y A_bti_XP0 VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1
VBTI_XN0 A_bti_XN0 A DC -2.383706e-02
VBTI_XP0 A A_bti_XP0 DC -6.551869e-02
.ends
