from pulse_warden.layout.recipe import Jumper, Mos, Pin, PolyBar, Strap, Wire

SITES = 18

# Two copies of the three series pairs, one strip a row, columns 0.51 um apart from x = 0.72 um:
#   NMOS  VSS A B xn C A VSS A C xn C B VSS C B xn A B VSS xn X xn VSS
#   PMOS  VDD A B xn B C VDD C A xn A C VDD C B xn B A VDD xn X xn VDD
# Each xn column rises to a track under the PMOS, so it is a wall across the channel. The NMOS gates
# of B hang from a bar under the row, A runs in a jumper along the channel, and C passes the middle
# wall in the bar of its two NMOS gates there. A gate contact next to a wall is narrow and 0.34 um from it.
N_ROW = dict(kind="nmos", w=0.52, y=0.71, pad_width=0.16)
P_ROW = dict(kind="pmos", w=1.14, gap=0.50, pad_width=0.16)

DEVICES = [
    Mos("MN1", x=0.975, pad=0.92, **N_ROW),
    Mos("MN2", x=1.485, pad=1.40, **N_ROW),
    Mos("MN3", x=1.995, pad=2.08, **N_ROW),
    Mos("MN4", x=2.505, **N_ROW),
    Mos("MN5", x=3.015, pad=2.96, **N_ROW),
    Mos("MN6", x=3.525, pad=3.44, **N_ROW),
    Mos("MN7", x=4.035, pad=4.12, **N_ROW),
    Mos("MN8", x=4.545, **N_ROW),
    Mos("MN9", x=5.055, pad=4.94, **N_ROW),
    Mos("MN10", x=5.565, pad=5.48, **N_ROW),
    Mos("MN11", x=6.075, pad=6.16, **N_ROW),
    Mos("MN12", x=6.585, **N_ROW),
    Mos("MP1", x=0.975, pad=0.92, **P_ROW),
    Mos("MP2", x=1.485, pad=1.40, **P_ROW),
    Mos("MP3", x=1.995, **P_ROW),
    Mos("MP4", x=2.505, pad=2.40, **P_ROW),
    Mos("MP5", x=3.015, **P_ROW),
    Mos("MP6", x=3.525, **P_ROW),
    Mos("MP7", x=4.035, pad=4.12, **P_ROW),
    Mos("MP8", x=4.545, pad=4.64, **P_ROW),
    Mos("MP9", x=5.055, **P_ROW),
    Mos("MP10", x=5.565, pad=5.48, **P_ROW),
    Mos("MP11", x=6.075, **P_ROW),
    Mos("MP12", x=6.585, pad=6.50, **P_ROW),
    # output inverter, its gate contact on the voter side of X
    Mos("MN_X", x=7.095, nf=2, pad=7.01, **N_ROW),
    Mos("MP_X", x=7.095, nf=2, pad=7.01, **P_ROW),
]

BARS = [
    PolyBar(("MN4", "MN5")),
    PolyBar(("MN6", "MN7")),
    PolyBar(("MP2", "MP3")),
    PolyBar(("MP4", "MP5")),
    PolyBar(("MP6", "MP7")),
    PolyBar(("MP8", "MP9")),
    PolyBar(("MP10", "MP11")),
    # B under the NMOS row, below the gate ends of the other devices
    PolyBar(("MN2", "MN8", "MN10", "MN12"), y=0.285),
]

STRAPS = [
    Strap("MN1", 0, "VSS"),
    Strap("MN4", 1, "VSS"),
    Strap("MN8", 1, "VSS"),
    Strap("MN12", 1, "VSS"),
    Strap("MN_X", 2, "VSS"),
    Strap("MP1", 0, "VDD"),
    Strap("MP4", 1, "VDD"),
    Strap("MP8", 1, "VDD"),
    Strap("MP12", 1, "VDD"),
    Strap("MP_X", 2, "VDD"),
]

WIRES = [
    # xn: NMOS columns to the PMOS columns and the track under the PMOS
    Wire("xn", 0.16, ((1.74, 1.00), (1.74, 3.60))),
    Wire("xn", 0.16, ((3.78, 1.00), (3.78, 3.60))),
    Wire("xn", 0.16, ((5.82, 1.00), (5.82, 3.60))),
    Wire("xn", 0.16, ((1.74, 3.23), (7.01, 3.23))),
    Wire("xn", 0.16, ((7.01, 1.47), (7.01, 3.23))),

    # A: jumper ends and the gates at each of them
    Wire("A", 0.16, ((0.92, 1.47), (0.92, 2.84))),
    Wire("A", 0.16, ((2.96, 1.47), (2.96, 2.25))),
    Wire("A", 0.16, ((4.12, 2.84), (4.12, 2.25), (4.29, 2.25))),
    Wire("A", 0.16, ((6.16, 1.47), (6.16, 2.25), (6.50, 2.25), (6.50, 2.84))),

    # B: each PMOS bar down to a gate on the NMOS bar
    Wire("B", 0.16, ((1.40, 1.47), (1.40, 2.84))),
    Wire("B", 0.16, ((5.48, 1.47), (5.48, 2.84))),
    Wire("B", 0.33, ((5.395, 2.25), (5.395, 2.76))),

    # C: over the PMOS pads left of the middle wall, under the NMOS pads right of it
    Wire("C", 0.16, ((2.08, 1.47), (2.08, 2.25), (2.40, 2.25), (2.40, 2.84), (3.44, 2.84), (3.44, 1.47))),
    Wire("C", 0.16, ((4.12, 1.47), (4.94, 1.47))),
    Wire("C", 0.16, ((4.80, 1.47), (4.80, 2.84), (4.64, 2.84))),

    # output
    Wire("X", 0.16, ((7.47, 1.00), (7.47, 3.60))),
]

JUMPERS = [
    Jumper("A", 0.96, 2.96, y=2.25),
    Jumper("A", 2.96, 4.29, y=2.25),
    Jumper("A", 4.29, 6.29, y=2.25),
]

PINS = [
    Pin("A", 0.96, 1.60, 2.70, width=0.26),
    Pin("B", 5.28, 2.25, 2.84, width=0.21),
    Pin("C", 2.40, 2.25, 2.84, width=0.26),
    Pin("X", 7.68, 1.60, 2.90, width=0.26),
]
