from pulse_warden.layout.recipe import Jumper, Mos, Pin, PolyBar, Strap, Wire

SITES = 7

# NMOS strip VSS B n1 A Y A n2 B VSS, PMOS strip VDD A Y B VDD, both with Y in the column at x = 1.68 um.
# The two B gates of the NMOS stand either side of A and Y, so the left one reaches B in a jumper.
DEVICES = [
    Mos("MN1", "nmos", x=0.915, w=0.80, pad=0.48),
    Mos("MN0", "nmos", x=1.425, w=0.80, pad=1.32, pad_width=0.16),
    Mos("MN2", "nmos", x=1.935, w=0.80),
    Mos("MN3", "nmos", x=2.445, w=0.80, pad=2.88),
    Mos("MP0", "pmos", x=1.425, w=1.48, pad=0.96),
    Mos("MP1", "pmos", x=1.935, w=1.48, pad=2.88),
]

BARS = [
    PolyBar(("MN0", "MN2")),
]

STRAPS = [
    Strap("MN1", 0, "VSS"),
    Strap("MN3", 1, "VSS"),
    Strap("MP0", 0, "VDD"),
    Strap("MP1", 1, "VDD"),
]

WIRES = [
    # Y runs off the column centre to keep 0.18 um from the A wire
    Wire("Y", 0.16, ((1.72, 0.70), (1.72, 4.30))),
    Wire("A", 0.26, ((0.96, 1.52), (1.32, 1.52))),
    Wire("B", 0.26, ((0.48, 1.52), (0.48, 2.21))),
]

JUMPERS = [
    Jumper("B", 0.48, 2.88),
]

PINS = [
    Pin("A", 0.96, 1.39, 2.97),
    Pin("B", 2.88, 1.39, 2.97),
    Pin("Y", 1.92, 1.60, 2.90),
]
