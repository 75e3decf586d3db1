* TIEHI: HI = 1, no gate tied to a rail
.SUBCKT TIEHI HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MP0 HI n1 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MN0 n1 HI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
