* HAOI21_X1: Y = !(A1&A2 | B1)
.SUBCKT HAOI21_X1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
* pull-down: B1 alone, and A2 over A1 in series
MN0 Y B1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN1 Y A2 net1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN2 net1 A1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
* pull-up: A1 and A2 in parallel, then two fingers of B1
MP0 net2 A1 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MP1 net2 A2 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MP2 Y B1 net2 VDD sg13_lv_pmos w=2.96u l=0.13u ng=2 m=1
.ENDS
