* Inverter for the characteriser tests, sized as HINV_X1
.subckt TINV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.408p ps=3.08u
X1 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.272p ps=2.28u
Cw0 Y VSS 0.3f
.ends TINV_X1
