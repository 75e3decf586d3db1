* Ring deck cases of tests/cases/layouts.py
.SUBCKT PAIR VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT TWO_NMOS VDD VSS
MN0 DN0 GN0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 DN1 GN1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

* The layout has one NMOS fewer than this netlist
.SUBCKT EXTRA_NMOS VDD VSS
MN0 DN0 GN0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 DN1 GN1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT GAP_160 VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT GAP_210 VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT POLY_ACROSS VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

* Both rings lose a corner square, down to a point or to a strip one grid step wide
.SUBCKT CORNER_POINT VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT CORNER_NOTCH VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT OPEN_EDGE VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT OPEN_EDGE_PAIR VSS
X0 VSS OPEN_EDGE
X1 VSS OPEN_EDGE
.ENDS

.SUBCKT NMOS_IN_NTAP VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
