* Spacing and collinear deck cases of tests/cases/critical.py
.SUBCKT SPACE_INSIDE D1 D2 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT SPACE_OUTSIDE D1 D2 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

* D1 has its gate below, so its width is along x
.SUBCKT SPACE_NEAR_FAR D1 D2 D3 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 D3 G3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT SPACE_FAR_NEAR D1 D2 D3 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 D3 G3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

* Two stacks of two, M1 and M2 between the gates of each
.SUBCKT CROSS_PAIR D1 D2 VSS
MN1 D1 G1 M1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 M1 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 D2 G3 M2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN4 M2 G4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT COL_INSIDE D1 D2 D3 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 D3 G3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS

.SUBCKT COL_OUTSIDE D1 D2 D3 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 D3 G3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS

.SUBCKT COL_DIAGONAL D1 D2 D3 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 D3 G3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS

.SUBCKT COL_UNEQUAL D1 D2 D3 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 D3 G3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS

.SUBCKT COL_UNEQUAL_MIRRORED D1 D2 D3 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 D3 G3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS

* The layout is that of SPACE_OUTSIDE and lacks MN9, so LVS must fail
.SUBCKT NO_NODE_NET D1 D2 VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN9 X9 G9 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

* Two alike stacks with no label on their drains
.SUBCKT AMBIGUOUS VSS
MN1 D1 G1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 D2 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

* A block of two alike instances whose only net is VSS
.SUBCKT STACK VSS
MN1 D G VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT TWIN_STACKS VSS
Xu_a VSS STACK
Xu_b VSS STACK
.ENDS
