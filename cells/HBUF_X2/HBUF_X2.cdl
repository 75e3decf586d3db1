* HBUF_X2: X = A, two inverters, output stage of two fingers
.SUBCKT HBUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=2 m=1
MP1 X net1 VDD VDD sg13_lv_pmos w=2.96u l=0.13u ng=2 m=1
.ENDS
