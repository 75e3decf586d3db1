from pulse_warden.layout.recipe import Jumper, Mos, Pin, PolyBar, Strap, Wire

SITES = 14

# AOI222 NMOS strip: XN A m1 B VSS B' m2 C XN C' m3 A' VSS
N_MAJ = dict(kind="nmos", w=0.42, gap=0.50)
# AOI222 PMOS strips: p1 A VDD B p1 | p1 B' p2 C p1 | XN C' p2 A' XN
P_MAJ = dict(kind="pmos", w=0.80, y=4.22, gap=0.50)

DEVICES = [
    Mos("MN_A", x=1.005, pad=0.48, **N_MAJ),
    Mos("MN_B", x=1.515, pad=1.92, **N_MAJ),
    Mos("MN_B2", x=2.025, **N_MAJ),
    Mos("MN_C", x=2.535, pad=2.88, **N_MAJ),
    Mos("MN_C2", x=3.045, **N_MAJ),
    Mos("MN_A2", x=3.555, pad=3.84, **N_MAJ),
    Mos("MP_A", x=1.005, pad=0.48, **P_MAJ),
    Mos("MP_B", x=1.515, pad=1.92, **P_MAJ),
    Mos("MP_B2", x=2.535, **P_MAJ),
    Mos("MP_C", x=3.045, pad=3.36, **P_MAJ),
    Mos("MP_C2", x=4.065, **P_MAJ),
    Mos("MP_A2", x=4.575, pad=4.52, **P_MAJ),
    # output inverter, sized as HINV_X1
    Mos("MN_X", "nmos", x=5.76, w=0.80, pad=5.04),
    Mos("MP_X", "pmos", x=5.76, w=1.20, pad=5.04),
]

BARS = [
    PolyBar(("MN_B", "MN_B2")),
    PolyBar(("MN_C", "MN_C2")),
    PolyBar(("MP_B", "MP_B2")),
    PolyBar(("MP_C", "MP_C2")),
]

STRAPS = [
    Strap("MN_B", 1, "VSS"),
    Strap("MN_A2", 1, "VSS"),
    Strap("MP_A", 1, "VDD"),
    Strap("MN_X", 0, "VSS"),
    Strap("MP_X", 0, "VDD"),
]

WIRES = [
    # XN, NMOS side: under the gate contacts to the inverter
    Wire("XN", 0.26, ((0.75, 0.70), (0.75, 1.04))),
    Wire("XN", 0.26, ((2.79, 0.70), (2.79, 1.04))),
    Wire("XN", 0.16, ((0.75, 1.09), (5.04, 1.09))),
    Wire("XN", 0.26, ((5.04, 1.09), (5.04, 3.12))),

    # series nodes, lengthened for M1.d
    Wire("m1", 0.26, ((1.26, 0.53), (1.26, 0.70))),
    Wire("m2", 0.26, ((2.28, 0.53), (2.28, 0.70))),
    Wire("m3", 0.26, ((3.30, 0.53), (3.30, 0.70))),

    # XN, PMOS side
    Wire("XN", 0.26, ((3.81, 3.60), (3.81, 3.28))),
    Wire("XN", 0.26, ((4.83, 3.60), (4.83, 3.28))),
    Wire("XN", 0.16, ((3.81, 3.23), (5.04, 3.23))),

    # p1 under the PMOS gate contacts
    Wire("p1", 0.26, ((0.75, 3.60), (0.75, 3.28))),
    Wire("p1", 0.26, ((1.77, 3.60), (1.77, 3.28))),
    Wire("p1", 0.26, ((2.28, 3.60), (2.28, 3.28))),
    Wire("p1", 0.26, ((3.30, 3.60), (3.30, 3.28))),
    Wire("p1", 0.16, ((0.75, 3.23), (3.30, 3.23))),

    # p2 between the PMOS and the VDD rail
    Wire("p2", 0.26, ((2.79, 4.00), (2.79, 4.36))),
    Wire("p2", 0.26, ((4.32, 4.00), (4.32, 4.36))),
    Wire("p2", 0.16, ((2.79, 4.41), (4.32, 4.41))),

    # inputs across the gap
    Wire("A", 0.26, ((0.48, 1.48), (0.48, 2.84))),
    Wire("B", 0.26, ((1.92, 1.48), (1.92, 2.84))),
    Wire("C", 0.26, ((2.88, 1.48), (2.88, 1.87), (3.36, 1.87), (3.36, 2.84))),
    Wire("A", 0.26, ((3.84, 1.48), (3.84, 2.84), (4.52, 2.84))),

    # output
    Wire("X", 0.26, ((6.015, 0.70), (6.015, 4.30))),
]

# A crosses under B and C in GatPoly between the two rings
JUMPERS = [Jumper("A", 0.48, 3.84)]

PINS = [
    Pin("A", 0.48, 1.48, 2.84),
    Pin("B", 1.92, 1.48, 2.84),
    Pin("C", 3.36, 1.87, 2.84),
    Pin("X", 6.24, 1.60, 2.90),
]
