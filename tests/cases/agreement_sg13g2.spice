* Agreement amplifier as xschem netlists it on SG13G2
.subckt agreement VDD VSS VFB VREF VCS VBN VBNC VBPC VG PB VOUT
*.PININFO VDD:B VSS:B VFB:I VREF:I VCS:B VBN:B VBNC:I VBPC:I VG:O PB:B VOUT:O
XM1A FA VFB VCS VCS sg13_lv_pmos w=8u l=2u ng=2 m=1
XM1B FB VREF VCS VCS sg13_lv_pmos w=8u l=2u ng=2 m=1
XM2A FA VBN VSS VSS sg13_lv_nmos w=6u l=4u ng=1 m=1
XM2B FB VBN VSS VSS sg13_lv_nmos w=6u l=4u ng=1 m=1
XM2R VBN VBN VSS VSS sg13_lv_nmos w=6u l=4u ng=1 m=1
XM3A DA VBNC FA VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM3B VG VBNC FB VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM4A DA VBPC PA VDD sg13_lv_pmos w=10u l=1u ng=2 m=1
XM4B VG VBPC PB VDD sg13_lv_pmos w=10u l=1u ng=2 m=1
XM5A PA DA VDD VDD sg13_lv_pmos w=20u l=2u ng=4 m=1
XM5B PB DA VDD VDD sg13_lv_pmos w=20u l=2u ng=4 m=1
XM6 VOUT VG VDD VDD sg13_lv_pmos w=350u l=0.25u ng=70 m=1
.ends
