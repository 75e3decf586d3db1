from pulse_warden.layout.recipe import TapColumn

SITES = 2
SOLID = True

TAPS = [
    TapColumn(0.48, "VSS"),
    TapColumn(0.48, "VDD"),
]
