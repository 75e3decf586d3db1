from pulse_warden.layout.recipe import Jumper, Mos, Pin, PolyBar, Strap, Wire

SITES = 7

# Both rows have columns from x = 0.66 um:
#   NMOS  VSS B n1 A Y A n2 B VSS
#   PMOS  VDD B p1 A Y A p2 B VDD
# Both stacks of a row put A next to Y, so the two A gates meet in a bar in each pad band and B
# crosses A and Y in the one jumper track. Opposite orders in a row would need a second crossing,
# which only a bar past the row could give, and that bar narrows the row by 0.23 um.
DEVICES = [
    Mos("MN1", "nmos", x=0.915, w=0.80, pad=0.48),
    Mos("MN0", "nmos", x=1.425, w=0.80, pad=1.33, pad_width=0.16),
    Mos("MN2", "nmos", x=1.935, w=0.80),
    Mos("MN3", "nmos", x=2.445, w=0.80, pad=2.88),
    Mos("MP1", "pmos", x=0.915, w=1.48, pad=0.48),
    Mos("MP0", "pmos", x=1.425, w=1.48, pad=1.33, pad_width=0.16),
    Mos("MP2", "pmos", x=1.935, w=1.48),
    Mos("MP3", "pmos", x=2.445, w=1.48, pad=2.88),
]

BARS = [
    PolyBar(("MN0", "MN2")),
    PolyBar(("MP0", "MP2")),
]

STRAPS = [
    Strap("MN1", 0, "VSS"),
    Strap("MN3", 1, "VSS"),
    Strap("MP1", 0, "VDD"),
    Strap("MP3", 1, "VDD"),
]

WIRES = [
    Wire("Y", 0.16, ((1.72, 1.00), (1.72, 3.40))),

    Wire("A", 0.26, ((0.96, 1.52), (1.33, 1.52))),
    Wire("A", 0.26, ((0.96, 2.84), (1.33, 2.84))),

    Wire("B", 0.26, ((0.48, 1.52), (0.48, 2.84))),
]

JUMPERS = [
    Jumper("B", 0.48, 2.88),
]

PINS = [
    Pin("A", 0.96, 1.39, 2.97),
    Pin("Y", 1.92, 1.39, 2.97),
    Pin("B", 2.88, 1.39, 2.97),
]
