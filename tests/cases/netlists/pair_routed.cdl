* A routed block as OpenROAD's write_cdl writes it, which calls its masters and does not define them
.SUBCKT pair A B Y VDD VSS
Xu1 A B n1 VDD VSS HNAND2_X1
Xu2 n1 n2 VDD VSS HINV_X1
Xu3 n2 Y VDD VSS HINV_X1
.ENDS
