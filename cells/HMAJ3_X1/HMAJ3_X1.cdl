* HMAJ3_X1: X = A&B | B&C | A&C, two copies of a three-pair majority and an output inverter
.SUBCKT HMAJ3_X1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
* pull-down, first copy: pairs AB, CA and CB
MN1 n1 A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN2 XN B n1 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN3 XN C n2 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN4 n2 A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN7 XN C n4 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN8 n4 B VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
* pull-down, second copy
MN5 n3 A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN6 XN C n3 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN9 n5 C VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN10 XN B n5 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN11 XN A n6 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN12 n6 B VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
* pull-up, first copy: pairs AB, BC and CA
MP1 p1 A VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP2 XN B p1 VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP3 XN B p2 VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP4 p2 C VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP5 p3 C VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP6 XN A p3 VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
* pull-up, second copy
MP7 XN A p4 VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP8 p4 C VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP9 p5 C VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP10 XN B p5 VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP11 XN B p6 VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP12 p6 A VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
* output inverter, two fingers
MN_X X XN VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=2 m=1
MP_X X XN VDD VDD sg13_lv_pmos w=2.28u l=0.13u ng=2 m=1
.ENDS
