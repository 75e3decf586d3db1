import math
import sys
from pathlib import Path

from . import build
from . import recipe as rc
from . import template as tp

# MAGIC COEFFICIENTS
# From the kit's Magic technology, extract section, nominal style: Metal1 over substrate or NWell
# and Metal1 over diffusion, in aF/um2 (area) and aF/um (perimeter and sidewall).
AREA = 35.015
PERIMETER = 39.585
DIFF_AREA = 58.168
DIFF_PERIMETER = 44.749
SIDEWALL = 28.735
HALO = 8.0                          # sidehalo, um
FRINGE_MULT = 0.02                  # Magic's fringe-halo constant, 1/um per aF/um2 of area cap

# The technology gives a sidewall offset of -0.057 um, but Magic 8.3 applies -0.05 um. The sidewall
# caps of two Metal1 lines 0.3 to 7 um apart fit -0.05 um to 0.01 %.
SIDEWALL_OFFSET = -0.05

# BOUNDS OF THE SPEC ROWS
TOLERANCE = 0.01


def spread(distance, area=AREA):
    """Share of an edge's fringe that Magic places within a distance of the edge, up to the halo."""
    return 0.6366 * math.atan(FRINGE_MULT * area * min(distance, HALO))


def short_of(facing, area=AREA):
    """Share of an edge's fringe short of the facing metal; all of it when none lies in the halo."""
    if facing is None or facing >= HALO:
        return 1.0
    return spread(facing, area)


def vdd_edge(length, facing, shields, ptap=None):
    """Fringe of a VDD Metal1 edge to VSS, in aF.

    facing is the distance to the VSS Metal1 straight ahead, shields the distances to the far ends of
    the ntap and NWell under the fringe, and ptap the near and far distance of the ptap.
    """
    # Magic takes the shield of every same-net layer off the substrate share on its own, so the
    # ntap and the NWell under it count twice and an underside can give a negative share. The
    # fringe stops at the facing metal, where the sidewall takes over.
    share = PERIMETER * (short_of(facing) - sum(spread(distance) for distance in shields))

    # ptap is substrate in the nominal style, so its diffusion coupling takes the substrate's spread
    if ptap:
        near, far = ptap
        far = far if facing is None else min(far, facing)
        share += (DIFF_PERIMETER - PERIMETER) * (spread(far) - spread(near))
    return length * share


def vss_edge(length, facing, ntap, nwell):
    """Fringe of a VSS Metal1 edge onto the ntap and the NWell short of it, up to the facing VDD metal, in aF."""
    ntap_share = DIFF_PERIMETER * (short_of(facing, DIFF_AREA) - spread(ntap, DIFF_AREA))
    nwell_share = PERIMETER * (spread(ntap) - spread(nwell))
    return length * (ntap_share + nwell_share)


def sidewall(length, gap):
    return SIDEWALL * length / (gap + SIDEWALL_OFFSET)


def supply_cap_af(sites, columns=()):
    """VDD to VSS capacitance that Magic extracts from a solid hlib cell, in aF.

    columns holds the x of each pair of tap columns, one to VSS and one to VDD at the same x.
    """
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise ValueError(f"a cell needs a whole number of sites, at least 1, not {sites!r}")
    width = sites * tp.SITE_WIDTH
    column = build.COLUMN_METAL
    columns = list(columns)
    if len(columns) > 1:
        raise ValueError(f"the calculation covers one pair of tap columns, not {len(columns)}")
    for x in columns:
        if not column / 2 <= x <= width - column / 2:
            raise ValueError(f"a tap column at x = {x} um does not fit a cell {width:.2f} um wide")

    # LAYERS
    vdd_low, vdd_high = tp.HEIGHT - tp.RAIL_WIDTH / 2, tp.HEIGHT + tp.RAIL_WIDTH / 2
    vss_high = tp.RAIL_WIDTH / 2
    ntap_low, ntap_high = tp.NTAP_INNER[0], tp.NTAP_OUTER[1]
    nwell_low, nwell_high = tp.NWELL_BOTTOM, tp.NTAP_OUTER[1] + tp.NWELL_OVER_NTAP
    ptap_low, ptap_high = tp.PTAP_OUTER[0], tp.PTAP_INNER[1]

    # RAILS
    above = [distance for distance in (ntap_high - vdd_high, nwell_high - vdd_high) if distance > 0]
    total = vdd_edge(width, None, above)
    total += vdd_edge(2 * tp.RAIL_WIDTH, None, [tp.NWELL_OVER_NTAP])
    exposed = width - column * len(columns)
    gap = vdd_low - vss_high
    total += vdd_edge(exposed, gap, [vdd_low - ntap_low, vdd_low - nwell_low],
                      (vdd_low - ptap_high, vdd_low - ptap_low))
    total += vss_edge(exposed, gap, ntap_low - vss_high, nwell_low - vss_high)
    total += sidewall(exposed, gap)

    # TAP COLUMNS
    vss_top = build.column_reach("VSS")[1]
    vdd_bottom = build.column_reach("VDD")[0]
    gap = vdd_bottom - vss_top
    for x in columns:
        for side in (x - column / 2, width - x - column / 2):
            total += vdd_edge(vdd_low - vdd_bottom, None, [side, side + tp.NWELL_OVER_NTAP])
        total += vdd_edge(column, gap, [vdd_bottom - ntap_low, vdd_bottom - nwell_low],
                          (vdd_bottom - ptap_high, vdd_bottom - ptap_low))
        total += vss_edge(column, gap, ntap_low - vss_top, nwell_low - vss_top)
        total += sidewall(column, gap)
    return total


def cell_cap_ff(cell, root=Path(".")):
    """The hand figure of a cell from its recipe, in fF."""
    recipe = rc.load(Path(root) / "cells" / cell / "layout.py", cell)
    if not recipe.solid or recipe.devices:
        raise ValueError(f"{cell}: the calculation covers solid cells without devices")
    pairs = {}
    for tap in recipe.taps:
        pairs.setdefault(tap.x, []).append(tap.rail)
    for x, rails in pairs.items():
        if sorted(rails) != ["VDD", "VSS"]:
            raise ValueError(f"{cell}: the tap columns at x = {x} um are {rails}, not one to VSS and one to VDD")
    return supply_cap_af(recipe.sites, sorted(pairs)) / 1000


def bounds(cell, root=Path(".")):
    """min and max of the cell's spec row, in fF, as written in signoff/hlib.toml."""
    figure = cell_cap_ff(cell, root)
    return round(figure * (1 - TOLERANCE), 5), round(figure * (1 + TOLERANCE), 5)


def main(argv=None):
    cells = sys.argv[1:] if argv is None else argv
    if not cells:
        print("usage: python -m pulse_warden.layout.railcap CELL ...", file=sys.stderr)
        return 2
    for cell in cells:
        try:
            low, high = bounds(cell)
        except (rc.RecipeError, ValueError) as error:
            print(f"railcap: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: {cell_cap_ff(cell):.6f} fF, min = {low}, max = {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
