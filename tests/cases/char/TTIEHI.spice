* Tie-high cell for the characteriser tests: a held pair, with 2 fF of wire on HI
.subckt TTIEHI HI VDD VSS
X0 HI n1 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ad=0.5032p pd=3.64u as=0.5032p ps=3.64u
X1 n1 HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u
Cw0 HI VSS 2f
.ends TTIEHI
