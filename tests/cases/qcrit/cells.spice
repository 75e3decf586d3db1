* Hand-written cells for the critical-charge tests, sized as hlib's first cells
.subckt HINV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
Cw0 Y VSS 1f
.ends HINV_X1
.subckt TNAND2 A B Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X2 Y A mid VSS sg13_lv_nmos w=0.8u l=0.13u
X3 mid B VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends TNAND2
.subckt TWO_OUT A Y Z VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 Z A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends TWO_OUT
.subckt DEAD_INPUT A B Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends DEAD_INPUT
.subckt NO_SUPPLY A Y VDD
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends NO_SUPPLY
.subckt GARBLED A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
R1 Y VSS 1k
.ends GARBLED
.subckt NO_MODEL A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.01u
X1 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.01u
.ends NO_MODEL
.subckt HALF A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 Y VDD VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends HALF
.subckt TTIEHI HI VDD VSS
X0 HI n1 VDD VDD sg13_lv_pmos w=1.48u l=0.13u
X1 n1 HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends TTIEHI
.subckt TTAG A B Y VDD VSS
X0 pmid A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 Y B pmid VDD sg13_lv_pmos w=1.2u l=0.13u
X2 Y A nmid VSS sg13_lv_nmos w=0.8u l=0.13u
X3 nmid B VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends TTAG
