from pulse_warden.layout.recipe import Mos, Pin, Strap, Wire

SITES = 5

# Columns from x = 0.705 um (NMOS) and 0.51 um (PMOS):
#   NMOS  VSS A Y B VSS
#   PMOS  VDD A p1 B Y
# The PMOS B gate contact lies right of the Y wire, and its poly passes under it.
DEVICES = [
    Mos("MN0", "nmos", x=0.96, w=0.80, pad=0.48),
    Mos("MN1", "nmos", x=1.47, w=0.80, pad=1.92),
    Mos("MP0", "pmos", x=0.765, w=1.48, pad=0.48),
    Mos("MP1", "pmos", x=1.275, w=1.48, pad=1.92),
]

STRAPS = [
    Strap("MN0", 0, "VSS"),
    Strap("MN1", 1, "VSS"),
    Strap("MP0", 0, "VDD"),
]

WIRES = [
    Wire("Y", 0.26, ((1.215, 0.70), (1.215, 2.20))),
    Wire("Y", 0.16, ((1.215, 2.20), (1.53, 2.20), (1.53, 4.30))),
]

PINS = [
    Pin("A", 0.48, 1.39, 2.97),
    Pin("B", 1.92, 1.39, 2.97, width=0.26),     # 0.18 um from the Y wire
    Pin("Y", 1.44, 1.60, 2.90, width=0.24),     # 0.29 um with the Y wire, under the 0.3 um of M1.e
]
