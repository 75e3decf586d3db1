* Transition NAND gate for the characteriser tests: series PMOS and series NMOS on Y, 1 fF of wire on Y
.subckt TTAG_X1 A B Y VDD VSS
X0 p1 A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ad=0.2812p pd=1.86u as=0.5032p ps=3.64u
X1 Y B p1 VDD sg13_lv_pmos w=1.48u l=0.13u ad=0.5032p pd=3.64u as=0.2812p ps=1.86u
X2 Y B n1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.152p ps=1.18u
X3 n1 A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.272p ps=2.28u
Cw0 Y VSS 1f
.ends TTAG_X1
