* tmr_chain: three copies of an inverter and buffer chain, unvoted
.SUBCKT HINV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ENDS

.SUBCKT HBUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=2 m=1
MP1 X net1 VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
.ENDS

.SUBCKT tmr_chain in_a in_b in_c out_a out_b out_c VDD VSS
*.PININFO in_a:I in_b:I in_c:I out_a:O out_b:O out_c:O VDD:B VSS:B
Xu_0_a in_a n0_a VDD VSS HINV_X1
Xu_1_a n0_a out_a VDD VSS HBUF_X2
Xu_0_b in_b n0_b VDD VSS HINV_X1
Xu_1_b n0_b out_b VDD VSS HBUF_X2
Xu_0_c in_c n0_c VDD VSS HINV_X1
Xu_1_c n0_c out_c VDD VSS HBUF_X2
.ENDS
