from pulse_warden.layout.recipe import Mos, Pin, Strap, Wire

SITES = 7

DEVICES = [
    Mos("MN0", "nmos", x=0.96, w=0.80, nf=4, pad=0.48),
    Mos("MP0", "pmos", x=0.96, w=1.48, nf=4, pad=0.48),
]

STRAPS = [
    Strap("MN0", 0, "VSS"),
    Strap("MN0", 2, "VSS"),
    Strap("MN0", 4, "VSS"),
    Strap("MP0", 0, "VDD"),
    Strap("MP0", 2, "VDD"),
    Strap("MP0", 4, "VDD"),
]

WIRES = [
    # output columns, joined between the rows
    Wire("Y", 0.26, ((1.215, 0.70), (1.215, 4.30))),
    Wire("Y", 0.26, ((2.235, 0.70), (2.235, 4.30))),
    Wire("Y", 0.26, ((1.215, 2.21), (2.235, 2.21))),
]

PINS = [
    Pin("A", 0.48, 1.39, 2.97),
    Pin("Y", 2.40, 1.60, 2.90),
]
