* TAP: no logic, tap Activ only
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
