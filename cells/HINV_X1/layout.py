from pulse_warden.layout.recipe import Mos, Pin, Strap, Wire

SITES = 4

DEVICES = [
    Mos("MN0", "nmos", x=0.96, w=0.80, pad=0.48),
    Mos("MP0", "pmos", x=0.96, w=1.48, pad=0.48),
]

STRAPS = [
    Strap("MN0", 0, "VSS"),
    Strap("MP0", 0, "VDD"),
]

WIRES = [
    Wire("Y", 0.26, ((1.215, 0.70), (1.215, 4.30))),
]

PINS = [
    Pin("A", 0.48, 1.39, 2.97),
    Pin("Y", 1.44, 1.60, 2.90),
]
