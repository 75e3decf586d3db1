from pulse_warden.layout.recipe import Jumper, Mos, Pin, Strap, Wire

SITES = 8

# Columns 0.51 um apart:
#   NMOS        VSS A1 net1 A2 Y B1 VSS       from x = 1.38 um
#   PMOS  net2 A1 VDD A2 net2 B1 Y B1 net2    from x = 0.87 um
# The three net2 columns meet in a jumper under A2 and Y. The PMOS gate contact of A2 lies between
# two net2 columns, so its Metal1 is narrow and its GatPoly keeps Gat.b from the A1 gate.
DEVICES = [
    Mos("MN2", "nmos", x=1.635, w=0.80, pad=0.48),
    Mos("MN1", "nmos", x=2.145, w=0.80, pad=2.05, pad_width=0.16),
    Mos("MN0", "nmos", x=2.655, w=0.80, pad=3.36),
    Mos("MP0", "pmos", x=1.125, w=1.48, pad=0.48),
    Mos("MP1", "pmos", x=1.635, w=1.48, pad=1.53, pad_width=0.16),
    Mos("MP2", "pmos", x=2.145, w=1.48, nf=2, pad=3.36),
]

STRAPS = [
    Strap("MN2", 0, "VSS"),
    Strap("MN0", 1, "VSS"),
    Strap("MP0", 1, "VDD"),
]

WIRES = [
    # net2 columns down to the jumper; its left contact sits right of the column to clear the A1 pin
    Wire("net2", 0.16, ((0.87, 3.30), (0.87, 2.21), (1.00, 2.21))),
    Wire("net2", 0.16, ((1.89, 3.30), (1.89, 2.21))),
    Wire("net2", 0.16, ((2.91, 3.30), (2.91, 2.21))),

    # inputs: PMOS gate contact to NMOS gate contact
    Wire("A1", 0.16, ((0.48, 1.52), (0.48, 2.84))),
    Wire("A2", 0.16, ((1.44, 2.84), (1.44, 1.52), (2.05, 1.52))),
    Wire("B1", 0.16, ((3.36, 1.52), (3.36, 2.84))),

    # output
    Wire("Y", 0.16, ((2.40, 0.70), (2.40, 4.30))),
]

JUMPERS = [
    Jumper("net2", 1.00, 1.89),
    Jumper("net2", 1.89, 2.91),
]

PINS = [
    Pin("A1", 0.48, 1.39, 2.97, width=0.26),
    Pin("A2", 1.44, 1.60, 2.90, width=0.26),
    Pin("Y", 2.40, 1.85, 2.90, width=0.26),
    Pin("B1", 3.36, 1.39, 2.97, width=0.26),
]
