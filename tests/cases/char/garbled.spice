* Inverter whose PMOS names a model that the kit does not have
.subckt TINV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_nokit w=1.2u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends TINV_X1
