from pulse_warden.layout.recipe import Mos, Pin, Strap, Wire

SITES = 5

# Columns from x = 0.69 um (NMOS) and 0.705 um (PMOS):
#   NMOS  VSS n1 LO n1 VSS
#   PMOS  n1  LO VDD
# MP0 sits at the bottom of the PMOS band, so that its gate contact lies where HINV_X1's does.
DEVICES = [
    Mos("MN0", "nmos", x=0.945, w=0.80, nf=2, pad=0.48),
    Mos("MP0", "pmos", x=0.96, w=0.30, y=3.38, pad=1.44),
]

STRAPS = [
    Strap("MN0", 0, "VSS"),
    Strap("MN0", 2, "VSS"),
    Strap("MP0", 1, "VDD"),
]

WIRES = [
    Wire("LO", 0.26, ((1.20, 0.70), (1.20, 2.84), (1.44, 2.84))),
    Wire("n1", 0.26, ((0.48, 1.52), (0.48, 2.84), (0.705, 2.84), (0.705, 3.30))),
]

PINS = [
    Pin("LO", 1.44, 1.60, 2.97),
]
