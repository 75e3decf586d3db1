* HINV_X4: Y = !A, four fingers of each device
.SUBCKT HINV_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=3.20u l=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=5.92u l=0.13u ng=4 m=1
.ENDS
