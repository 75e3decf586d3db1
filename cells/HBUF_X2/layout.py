from pulse_warden.layout.recipe import Mos, Pin, Strap, Wire

SITES = 7

DEVICES = [
    Mos("MN0", "nmos", x=0.96, w=0.80, pad=0.48),
    Mos("MP0", "pmos", x=0.96, w=1.48, pad=0.48),
    Mos("MN1", "nmos", x=1.98, w=0.80, nf=2, pad=1.79),
    Mos("MP1", "pmos", x=1.98, w=1.48, nf=2, pad=1.79),
]

STRAPS = [
    Strap("MN0", 0, "VSS"),
    Strap("MP0", 0, "VDD"),
    Strap("MN1", 0, "VSS"),
    Strap("MN1", 2, "VSS"),
    Strap("MP1", 0, "VDD"),
    Strap("MP1", 2, "VDD"),
]

WIRES = [
    # first stage output to the second stage gate contacts
    Wire("net1", 0.26, ((1.215, 0.70), (1.215, 4.30))),
    Wire("net1", 0.26, ((1.215, 1.52), (1.79, 1.52))),
    Wire("net1", 0.26, ((1.215, 2.84), (1.79, 2.84))),
    Wire("X", 0.26, ((2.235, 0.70), (2.235, 4.30))),
]

PINS = [
    Pin("A", 0.48, 1.39, 2.97),
    Pin("X", 2.40, 1.60, 2.90),
]
