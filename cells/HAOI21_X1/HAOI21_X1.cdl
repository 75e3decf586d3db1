* HAOI21_X1: Y = !(A1&A2 | B1)
.SUBCKT HAOI21_X1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
* pull-down: B1 alone, and two stacks of A1 and A2 with A2 next to Y in one and A1 in the other
MN0 Y B1 VSS VSS sg13_lv_nmos w=0.57u l=0.13u ng=1 m=1
MN1 Y A2 net1 VSS sg13_lv_nmos w=0.57u l=0.13u ng=1 m=1
MN2 net1 A1 VSS VSS sg13_lv_nmos w=0.57u l=0.13u ng=1 m=1
MN3 Y A1 net3 VSS sg13_lv_nmos w=0.57u l=0.13u ng=1 m=1
MN4 net3 A2 VSS VSS sg13_lv_nmos w=0.57u l=0.13u ng=1 m=1
* pull-up: A1 and A2 in parallel from VDD, then two fingers of B1 to Y
MP0 net2 A1 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MP1 net2 A2 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MP2 Y B1 net2 VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1
.ENDS
