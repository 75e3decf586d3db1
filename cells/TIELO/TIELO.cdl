* TIELO: LO = 0, no gate tied to a rail
.SUBCKT TIELO LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN0 LO n1 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=2 m=1
MP0 n1 LO VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS
