* Each form of the kit's CDL and SPICE dialects, as sg13g2_io writes them
.SUBCKT CDL_FORMS A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS sub! sg13_hv_nmos m=1 w=4.4u l=600.0n ng=3
XM1 Y A VDD VDD / sg13_lv_pmos w=1.0u l=0.13u ng=2 m=2
XR0 VSS sub! / ptap1 r=22.472 A=24.01p Perim=19.6u w=4.9u l=4.9u
XR1 VDD well / ntap1 r=30.1 A=9.0p Perim=12.0u w=3.0u l=3.0u
DD0 sub! A dantenna m=1 w=780.00n l=780.00n a=608.400f p=3.12u
RR0 A n1 5.239K $SUB=sub! $[res_rppd] m=1 l=20u w=1u ps=180n trise=0.0
+ b=0
.ENDS

.SUBCKT SPICE_FORMS VDD VSS A Y
Xnmos VSS A Y VSS sg13_lv_nmos l=0.13um w=3.93um
Xpmos VDD A Y VDD sg13_lv_pmos l=0.13um w=4.41um
XDN VSS A dantenna l=3.1um w=0.64um
XR A n1 sub! rppd l=2.0um w=1.0um
Xguard VSS GUARD
.ENDS SPICE_FORMS

.SUBCKT GUARD conn
.ENDS GUARD
