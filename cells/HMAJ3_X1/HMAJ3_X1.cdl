* HMAJ3_X1: X = A&B | B&C | A&C, an AOI222 and an output inverter
.SUBCKT HMAJ3_X1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
* AOI222 pull-down: three series pairs
MN_A XN A m1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN_B m1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN_B2 VSS B m2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN_C m2 C XN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN_C2 XN C m3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN_A2 m3 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* AOI222 pull-up: (A|B) then (B|C) then (C|A)
MP_A p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP_B VDD B p1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP_B2 p1 B p2 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP_C p2 C p1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP_C2 XN C p2 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP_A2 p2 A XN VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* output inverter
MN_X X XN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP_X X XN VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ENDS
