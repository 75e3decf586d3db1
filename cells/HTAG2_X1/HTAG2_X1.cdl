* HTAG2_X1: Y = !A when A and B agree, otherwise Y holds its level
.SUBCKT HTAG2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* two series stacks of each kind in parallel, A next to Y in all four
MN0 Y A n1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN2 Y A n2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN3 n2 B VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP0 Y A p1 VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MP2 Y A p2 VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MP3 p2 B VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
.ENDS
