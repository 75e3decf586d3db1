* FILL: no logic, tap Activ only
.SUBCKT FILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
