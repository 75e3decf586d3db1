from pulse_warden.layout.recipe import Jumper, Mos, Pin, PolyBar, Strap, Wire

SITES = 9

# Two strips a row, columns 0.51 um apart:
#   NMOS  VSS A1 net1 A2 Y | VSS A2 net3 A1 Y B1 VSS     from x = 0.63 um
#   PMOS  net2 A1 VDD A2 net2 | net2 B1 Y B1 net2        from x = 0.87 um and 2.40 um
# A1 and A2 each sit next to Y in one of the two stacks, so an edge that leaves Y where it is couples
# into Y through a single 0.57 um gate. The A2 gates face each other across the strip gap and share
# a bar. The A1 gates meet in a bar under the row, and every NMOS is raised to 0.71 um to clear it.
N_ROW = dict(kind="nmos", w=0.57, y=0.71)

DEVICES = [
    Mos("MN2", x=0.885, pad=0.48, **N_ROW),
    Mos("MN1", x=1.395, pad=1.31, pad_width=0.16, **N_ROW),
    Mos("MN4", x=2.415, **N_ROW),
    Mos("MN3", x=2.925, **N_ROW),
    Mos("MN0", x=3.435, pad=3.84, **N_ROW),
    Mos("MP0", "pmos", x=1.125, w=1.48, pad=0.48),
    Mos("MP1", "pmos", x=1.635, w=1.48, pad=1.53, pad_width=0.16),
    Mos("MP2", "pmos", x=2.655, w=0.80, nf=2, y=3.88, pad=3.84),    # bottom edge level with MP0 and MP1
]

BARS = [
    PolyBar(("MN1", "MN4")),
    PolyBar(("MN2", "MN3"), y=0.285),
]

STRAPS = [
    Strap("MN2", 0, "VSS"),
    Strap("MN4", 0, "VSS"),
    Strap("MN0", 1, "VSS"),
    Strap("MP0", 1, "VDD"),
]

WIRES = [
    # net2 through the jumper, across the gap and over B1
    Wire("net2", 0.16, ((0.87, 3.30), (0.87, 2.21))),
    Wire("net2", 0.16, ((1.89, 3.30), (1.89, 2.21))),
    Wire("net2", 0.26, ((1.89, 3.60), (2.40, 3.60))),
    Wire("net2", 0.16, ((2.40, 3.60), (2.40, 4.30), (3.42, 4.30), (3.42, 3.60))),

    # inputs: NMOS gate contact to PMOS gate contact
    Wire("A1", 0.16, ((0.48, 1.52), (0.48, 2.84))),
    Wire("B1", 0.16, ((3.84, 1.52), (3.84, 2.84))),

    # A2 keeps 0.30 um from the Y riser up to the jumper and only then steps to its pin, because its
    # coupling to Y sets the step of a quiet A2 edge
    Wire("A2", 0.16, ((1.31, 1.52), (1.31, 2.20), (1.44, 2.20), (1.44, 2.84), (1.53, 2.84))),

    # output
    Wire("Y", 0.16, ((1.77, 1.10), (1.77, 1.52), (3.18, 1.52), (3.18, 1.10))),
    Wire("Y", 0.16, ((2.88, 1.52), (2.88, 3.30))),
]

JUMPERS = [
    Jumper("net2", 0.92, 1.89),
]

PINS = [
    Pin("A1", 0.48, 1.39, 2.97, width=0.26),
    Pin("A2", 1.44, 2.12, 2.97, width=0.26),
    Pin("Y", 2.88, 1.85, 2.90, width=0.26),
    Pin("B1", 3.84, 1.39, 2.97, width=0.26),
]
