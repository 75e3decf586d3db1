from pulse_warden.layout.recipe import Mos, Pin, Strap, Wire

SITES = 4

# Columns from x = 0.705 um:
#   NMOS  VSS HI n1
#   PMOS  HI  n1 VDD
# MN0 sits at the top of the NMOS band, so that its gate contact lies where HINV_X1's does.
DEVICES = [
    Mos("MN0", "nmos", x=0.96, w=0.30, y=0.98, pad=0.48),
    Mos("MP0", "pmos", x=0.96, w=1.48, pad=1.44),
]

STRAPS = [
    Strap("MN0", 0, "VSS"),
    Strap("MP0", 1, "VDD"),
]

WIRES = [
    Wire("n1", 0.26, ((1.215, 1.05), (1.215, 2.84), (1.44, 2.84))),
    Wire("HI", 0.26, ((0.48, 2.84), (0.705, 2.84), (0.705, 3.30))),
]

PINS = [
    Pin("HI", 0.48, 1.39, 2.97),
]
