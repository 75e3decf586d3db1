from pulse_warden.layout.recipe import Jumper, Mos, Pin, PolyBar, Strap, Wire

SITES = 7

# NMOS strip VSS A n2 B Y A n1 B VSS, PMOS strip VDD A Y B VDD, Y in the column at x = 1.68 um.
# Each stack has a different input next to Y, so an edge that leaves Y high shares it with one inner node.
# The NMOS row is raised to y = 0.71 um for the bar of the A gates under it, and B crosses Y in a jumper.
N_ROW = dict(kind="nmos", w=0.57, y=0.71)

DEVICES = [
    Mos("MN3", x=0.915, pad=0.48, **N_ROW),
    Mos("MN2", x=1.425, pad=1.31, pad_width=0.16, **N_ROW),
    Mos("MN0", x=1.935, **N_ROW),
    Mos("MN1", x=2.445, pad=2.88, **N_ROW),
    Mos("MP0", "pmos", x=1.425, w=1.48, pad=0.96),
    Mos("MP1", "pmos", x=1.935, w=1.48, pad=2.88),
]

BARS = [
    PolyBar(("MN3", "MN0"), y=0.285),
]

STRAPS = [
    Strap("MN3", 0, "VSS"),
    Strap("MN1", 1, "VSS"),
    Strap("MP0", 0, "VDD"),
    Strap("MP1", 1, "VDD"),
]

WIRES = [
    # Y passes the jumper in its pin
    Wire("Y", 0.16, ((1.80, 0.90), (1.80, 1.45))),
    Wire("Y", 0.16, ((1.72, 2.45), (1.72, 3.30))),

    Wire("A", 0.26, ((0.48, 2.84), (0.96, 2.84))),

    # B climbs to the jumper at x = 0.96 um, away from Y, because its coupling to Y sets the swing
    # of Y on a B edge with A low (0.100 V at ss against a limit of 0.108 V).
    Wire("B", 0.26, ((0.96, 1.52), (1.31, 1.52))),
    Wire("B", 0.16, ((0.96, 1.52), (0.96, 2.21))),
]

JUMPERS = [
    Jumper("B", 0.96, 2.88),
]

PINS = [
    Pin("A", 0.48, 1.39, 2.97),
    Pin("B", 2.88, 1.39, 2.97),
    Pin("Y", 1.92, 1.40, 2.55),
]
