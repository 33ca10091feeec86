* sg13g2_mux2_1 aged under geo15y, written by snaq age
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
XP1 net4 S_bti_XP1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP5 X net6_bti_XP5 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP4 net6 A1_bti_XP4 net5 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP0 Sb S_bti_XP0 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP3 net5 Sb_bti_XP3 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP2 net6 A0_bti_XP2 net4 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XN4 net3 S_bti_XN4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net1 Sb_bti_XN2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN5 X net6_bti_XN5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Sb S_bti_XN0 VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN3 net6 A1_bti_XN3 net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net6 A0_bti_XN1 net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
VBTI_XP1 S_bti_XP1 S DC 4.359942e-02
VBTI_XP5 net6_bti_XP5 net6 DC 4.359942e-02
VBTI_XP4 A1_bti_XP4 A1 DC 4.359942e-02
VBTI_XP0 S_bti_XP0 S DC 4.359942e-02
VBTI_XP3 Sb_bti_XP3 Sb DC 4.359942e-02
VBTI_XP2 A0_bti_XP2 A0 DC 4.359942e-02
VBTI_XN4 S S_bti_XN4 DC 2.478688e-02
VBTI_XN2 Sb Sb_bti_XN2 DC 2.478688e-02
VBTI_XN5 net6 net6_bti_XN5 DC 2.478688e-02
VBTI_XN0 S S_bti_XN0 DC 2.478688e-02
VBTI_XN3 A1 A1_bti_XN3 DC 2.478688e-02
VBTI_XN1 A0 A0_bti_XN1 DC 2.478688e-02
.ends
