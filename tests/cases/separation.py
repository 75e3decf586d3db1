"""Routed test blocks for the separation deck: three buffers voted by HMAJ3_X1, with close runs drawn
between the nets of the copies."""

import sys
from pathlib import Path

import klayout.db as db

DESIGN = "sep_case"
FOLDER = Path(__file__).resolve().with_name("separation")
WIDTH = 200                 # Metal2 and Metal3 wires, in DEF units of 1 nm
HALF = WIDTH // 2           # a wire reaches this far past its end points
Y = 12000                   # first run of a case
Y2 = 24000                  # second run, more than five times SEP.a's distance from the first
GAP = 500                   # edge gap of a close run unless the case is about the gap


def run(net, x1, x2, y, layer="Metal2"):
    return (net, layer, x1, x2, y)


def beside(first, second, x1, x2, y=Y, gap=GAP, layer="Metal2"):
    """Two wires of equal extent whose facing edges lie gap apart."""
    return [run(first, x1, x2, y, layer), run(second, x1, x2, y + WIDTH + gap, layer)]


def facing(length):
    """End points of a wire from x = 5 um whose run faces an equal wire for length, in DEF units."""
    return 5000, 5000 + length - WIDTH


# CASES
# Each case lists horizontal wires (net, layer, x1, x2, y) and vias (net, layer, x, y, via).
CASES = {
    "distance_inside": {"wires": beside("x_a", "x_b", *facing(12000), gap=999)},
    "distance_at": {"wires": beside("x_a", "x_b", *facing(12000), gap=1000)},
    "distance_outside": {"wires": beside("x_a", "x_b", *facing(12000), gap=1001)},
    "length_inside": {"wires": beside("x_a", "x_b", *facing(10001))},
    "length_at": {"wires": beside("x_a", "x_b", *facing(10000))},
    "length_outside": {"wires": beside("x_a", "x_b", *facing(9999))},

    # 6 um on Metal2 and 6 um on Metal3, joined on x_a by a via
    "two_layers": {"wires": beside("x_a", "x_b", *facing(6000))
                   + beside("x_a", "x_b", 5000 + 6000, 5000 + 12000 - WIDTH, y=Y, layer="Metal3"),
                   "vias": [("x_a", "Metal2", 5000 + 6000, Y, "Via2_YX")]},

    # three runs of 3.8 um between end points, 4.0 um each with the wire ends
    "three_runs": {"wires": beside("x_a", "x_b", 5000, 8800) + beside("x_a", "x_b", 15000, 18800)
                   + beside("x_a", "x_b", 25000, 28800)},

    # two pairs of one group, the longer one first and then second
    "pairs_over_ab": {"wires": beside("x_a", "x_b", *facing(13000)) + beside("x_a", "x_c", *facing(11000), y=20000)},
    "pairs_over_ac": {"wires": beside("x_a", "x_b", *facing(11000)) + beside("x_a", "x_c", *facing(13000), y=20000)},
    "pairs_under_ab": {"wires": beside("x_a", "x_b", *facing(9000)) + beside("x_a", "x_c", *facing(8000), y=20000)},
    "pairs_under_ac": {"wires": beside("x_a", "x_b", *facing(8000)) + beside("x_a", "x_c", *facing(9000), y=20000)},

    # one pair on two layers, the longer run on Metal2 and then on Metal3
    "layers_over_m2": {"wires": beside("x_a", "x_b", *facing(7000))
                       + beside("x_a", "x_b", 15000, 15000 + 5000 - WIDTH, layer="Metal3")},
    "layers_over_m3": {"wires": beside("x_a", "x_b", *facing(5000))
                       + beside("x_a", "x_b", 15000, 15000 + 7000 - WIDTH, layer="Metal3")},

    # two runs of one pair at unequal gaps, the nearer one first and then second
    "gaps_near_far": {"wires": beside("x_a", "x_b", *facing(6000), gap=300)
                      + beside("x_a", "x_b", 15000, 15000 + 6000 - WIDTH, gap=700)},
    "gaps_far_near": {"wires": beside("x_a", "x_b", *facing(6000), gap=700)
                      + beside("x_a", "x_b", 15000, 15000 + 6000 - WIDTH, gap=300)},

    # a via pad on x_a reaches past its wire toward x_b, whose wire keeps 1.02 um from x_a's wire
    "via_pad": {"wires": beside("x_a", "x_b", *facing(12000), gap=1020),
                "vias": [("x_a", "Metal2", 11000, Y, "Via2_YX")]},

    # x_a climbs to Metal4 through two stacked vias, and only the upper via's pad meets x_b's Metal4
    "stacked_via": {"wires": [run("x_a", *facing(12000), Y), run("x_b", *facing(12000), Y + 745, "Metal4")],
                    "vias": [("x_a", "Metal2", 11000, Y, "Via2_YX"), ("x_a", "Metal3", 11000, Y, "Via3_XY")]},

    # the wires of two copies overlap
    "touching": {"wires": beside("x_a", "x_b", *facing(4000), gap=-50)},

    # MARGIN
    # 2 um at 0.9 um beside 12 um at 1.5 um, and 12 um at 0.95 um
    "margin_short_near": {"wires": beside("x_a", "x_b", *facing(2000), gap=900)
                          + beside("x_a", "x_b", *facing(12000), y=Y2, gap=1500)},
    "margin_long_near": {"wires": beside("x_a", "x_b", *facing(12000), gap=950)},

    # 12 um at 1.3 um and 12 um at 1.7 um, in both orders within a pair, across pairs and across layers
    "margin_runs_near_far": {"wires": beside("x_a", "x_b", *facing(12000), gap=1300)
                             + beside("x_a", "x_b", *facing(12000), y=Y2, gap=1700)},
    "margin_runs_far_near": {"wires": beside("x_a", "x_b", *facing(12000), gap=1700)
                             + beside("x_a", "x_b", *facing(12000), y=Y2, gap=1300)},
    "margin_pairs_ab": {"wires": beside("x_a", "x_b", *facing(12000), gap=1300)
                        + beside("x_a", "x_c", *facing(12000), y=Y2, gap=1700)},
    "margin_pairs_ac": {"wires": beside("x_a", "x_b", *facing(12000), gap=1700)
                        + beside("x_a", "x_c", *facing(12000), y=Y2, gap=1300)},
    "margin_layers_m2": {"wires": beside("x_a", "x_b", *facing(12000), gap=1300)
                         + beside("x_a", "x_b", *facing(12000), y=Y2, gap=1700, layer="Metal3")},
    "margin_layers_m3": {"wires": beside("x_a", "x_b", *facing(12000), gap=1700)
                         + beside("x_a", "x_b", *facing(12000), y=Y2, gap=1300, layer="Metal3")},

    # 12 um one grid step inside, at and outside the reach of five times SEP.a's distance
    "reach_inside": {"wires": beside("x_a", "x_b", *facing(12000), gap=4999)},
    "reach_at": {"wires": beside("x_a", "x_b", *facing(12000), gap=5000)},
    "reach_outside": {"wires": beside("x_a", "x_b", *facing(12000), gap=5001)},

    # x_a on Metal2 and x_b on Metal3, one above the other for 12 um
    "separate_layers": {"wires": [run("x_a", *facing(12000), Y), run("x_b", *facing(12000), Y, "Metal3")]},
}


# SHAPES
# Metal of two nets given directly as boxes per layer, in DEF units. A DEF of this block cannot hold
# nets on separate layers, because every net of a copy reaches a Metal1 pin.
SHAPES = {
    "separate_layers": {"x_a": {"Metal2": [(4900, 11900, 16900, 12100)]},
                        "x_b": {"Metal3": [(4900, 11900, 16900, 12100)]}},
}


def shapes(name):
    """SHAPES[name] as Regions, as the deck holds each net's metal."""
    found = {}
    for net, layers in SHAPES[name].items():
        for layer, items in layers.items():
            region = db.Region()
            for box in items:
                region.insert(db.Box(*box))
            found.setdefault(net, {})[layer] = region
    return found


# DEF
def wiring(case, net, stub_x):
    """The ROUTED statement of one net: a stub below the runs, then the case's wires and vias."""
    parts = [f"Metal2 ( {stub_x} 6000 ) ( * 7000 )"]
    for name, layer, x1, x2, y in case.get("wires", []):
        if name == net:
            parts.append(f"{layer} ( {x1} {y} ) ( {x2} * )")
    for name, layer, x, y, via in case.get("vias", []):
        if name == net:
            parts.append(f"{layer} ( {x} {y} ) {via}")
    return "      + ROUTED " + "\n      NEW ".join(parts)


def text(name, unrouted=()):
    case = CASES[name]
    nets = {
        "din": ("( PIN din ) ( u_a A ) ( u_b A ) ( u_c A )", "      + ROUTED Metal2 ( 1000 100 ) ( * 1000 )"),
        "dout": ("( PIN dout ) ( u_v X )", "      + ROUTED Metal2 ( 31000 39000 ) ( * 39900 )"),
        "x_a": ("( u_a X ) ( u_v A )", wiring(case, "x_a", 3000)),
        "x_b": ("( u_b X ) ( u_v B )", wiring(case, "x_b", 26000)),
        "x_c": ("( u_c X ) ( u_v C )", wiring(case, "x_c", 48000)),
    }
    lines = [
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {DESIGN} ;",
        "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 60000 40320 ) ;",
        "COMPONENTS 4 ;",
        "    - u_a HBUF_X2 + PLACED ( 2400 0 ) N ;",
        "    - u_b HBUF_X2 + PLACED ( 24000 0 ) N ;",
        "    - u_c HBUF_X2 + PLACED ( 45600 0 ) N ;",
        "    - u_v HMAJ3_X1 + PLACED ( 24000 35280 ) N ;",
        "END COMPONENTS",
        "PINS 2 ;",
        "    - din + NET din + DIRECTION INPUT + USE SIGNAL",
        "      + PORT + LAYER Metal2 ( -100 -100 ) ( 100 100 ) + PLACED ( 1000 100 ) N ;",
        "    - dout + NET dout + DIRECTION OUTPUT + USE SIGNAL",
        "      + PORT + LAYER Metal2 ( -100 -100 ) ( 100 100 ) + PLACED ( 31000 39900 ) N ;",
        "END PINS",
        "SPECIALNETS 2 ;",
        "    - VDD ( * VDD ) + USE POWER ;",
        "    - VSS ( * VSS ) + USE GROUND ;",
        "END SPECIALNETS",
        f"NETS {len(nets)} ;",
    ]
    for net, (connections, routed) in nets.items():
        lines.append(f"    - {net} {connections} + USE SIGNAL")
        if net in unrouted:
            lines[-1] += " ;"
        else:
            lines.append(routed + " ;")
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def write(name, path, unrouted=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(name, unrouted))
    return path


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2])
