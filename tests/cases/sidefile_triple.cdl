* TRIPLE: three copies of an inverter pair on D, Q from the third copy
.SUBCKT TRIPLE D Q VDD VSS
*.PININFO D:I Q:O VDD:B VSS:B
MN1 N1 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 N1 D VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN2 N2 N1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 N2 N1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN3 N3 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP3 N3 D VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN4 N4 N3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP4 N4 N3 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN5 N5 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP5 N5 D VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN6 Q N5 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP6 Q N5 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ENDS
