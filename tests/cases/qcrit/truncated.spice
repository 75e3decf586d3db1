* a netlist cut off before its .ends
.subckt HINV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
