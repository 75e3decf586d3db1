* Supply deck cases of tests/cases/layouts.py
.SUBCKT SUPPLY_VDD VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT SUPPLY_VSS VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 DP GP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS

* No ring, a contacted ptap strip only
.SUBCKT DIAGONAL VDD VSS
MN0 DN GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
