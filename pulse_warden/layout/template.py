"""The hlib row template: rails, tap rings, wells and implants of a 5.04 um cell."""

import klayout.db as db

DBU = 0.001
GRID = 0.005

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# ROW
SITE_WIDTH = 0.48
HEIGHT = 5.04
RAIL_WIDTH = 0.44

# PTAP RING (around the NMOS region)
PTAP_OUTER = (-0.15, 0.15)          # centred under VSS
PTAP_SIDE = 0.25                    # pSD.a needs 0.31 of pSD over a side
PTAP_INNER = (1.74, 1.99)
PSD_OVER_PTAP = 0.03                # pSD.c1

# NTAP RING (around the PMOS region)
NTAP_OUTER = (HEIGHT - 0.15, HEIGHT + 0.15)
NTAP_SIDE = 0.15
NTAP_INNER = (2.47, 2.62)

# WELL AND IMPLANT
NWELL_BOTTOM = 2.23                 # NW.f from the ptap inner side, NW.e to the ntap inner side
NWELL_OVER_NTAP = 0.24              # NW.e
PSD_TO_NTAP = 0.03                  # pSD.d1

# DEVICE BANDS
NMOS_BOTTOM = 0.48                  # pSD.j from the outer ptap pSD
NMOS_PAD_LIMIT = 1.67               # highest GatPoly below the ptap inner side (Gat.d)
PMOS_TOP = 4.56                     # pSD.i inside the PMOS pSD
PMOS_PAD_LIMIT = 2.69               # lowest GatPoly above the ntap inner side (Gat.d)
NMOS_LEFT = PTAP_SIDE + PSD_OVER_PTAP + 0.18   # pSD.d
PMOS_LEFT = NTAP_SIDE + PSD_TO_NTAP + 0.18     # pSD.c
NMOS_TOP = PTAP_INNER[0] - PSD_OVER_PTAP - 0.30              # pSD.j
PMOS_BOTTOM = NTAP_INNER[1] + PSD_TO_NTAP + 0.30             # pSD.i
POLY_TO_TAP = 0.07                                           # Gat.d

# CONTACTS
CONT_SIZE = 0.16
CONT_OVER_ACTIV = 0.07              # Cnt.c
CONT_OVER_POLY = 0.07               # Cnt.d
CONTACT_POLY = CONT_SIZE + 2 * CONT_OVER_POLY   # GatPoly square of a gate contact
METAL1_ENDCAP = 0.05                # M1.c1


def um(value):
    """Database units of a length in um, on the 5 nm grid."""
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def site_contacts(width):
    """x centres of the tap contacts under a rail, one in the middle of each site."""
    sites = int(round(width / SITE_WIDTH))
    return [SITE_WIDTH * (index + 0.5) for index in range(sites)]


class Template:
    """Draws the shared part of every hlib cell into a klayout cell."""

    def __init__(self, layout, cell, sites, solid=False):
        if sites < 1:
            raise ValueError(f"{cell.name}: a cell needs at least one site, not {sites}")
        self.layout = layout
        self.cell = cell
        self.sites = sites
        self.solid = solid
        self.width = sites * SITE_WIDTH

    def layer(self, spec):
        return self.layout.layer(*spec)

    def add(self, spec, shape):
        self.cell.shapes(self.layer(spec)).insert(shape)

    def draw(self):
        width = self.width
        self.add(BOUNDARY, box(0, 0, width, HEIGHT))

        # RAILS
        self.add(METAL1, box(0, -RAIL_WIDTH / 2, width, RAIL_WIDTH / 2))
        self.add(METAL1, box(0, HEIGHT - RAIL_WIDTH / 2, width, HEIGHT + RAIL_WIDTH / 2))

        # TAP RINGS
        ptap = self.ring(PTAP_OUTER[0], PTAP_INNER[1], PTAP_SIDE, PTAP_INNER[1] - PTAP_INNER[0],
                         PTAP_OUTER[1] - PTAP_OUTER[0], outer_at_bottom=True)
        ntap = self.ring(NTAP_INNER[0], NTAP_OUTER[1], NTAP_SIDE, NTAP_INNER[1] - NTAP_INNER[0],
                         NTAP_OUTER[1] - NTAP_OUTER[0], outer_at_bottom=False)
        self.cell.shapes(self.layer(ACTIV)).insert(ptap)
        self.cell.shapes(self.layer(ACTIV)).insert(ntap)
        for x in site_contacts(width):
            half = CONT_SIZE / 2
            self.add(CONT, box(x - half, -half, x + half, half))
            self.add(CONT, box(x - half, HEIGHT - half, x + half, HEIGHT + half))

        # IMPLANT AND WELL
        self.cell.shapes(self.layer(PSD)).insert(ptap.sized(um(PSD_OVER_PTAP)))
        self.pmos_implant()
        grow = NWELL_OVER_NTAP
        self.add(NWELL, box(-grow, NWELL_BOTTOM, width + grow, NTAP_OUTER[1] + grow))
        return self

    def ring(self, bottom, top, side, inner, outer, outer_at_bottom):
        """Activ of one closed tap ring; a cell too narrow for a hole gets a solid tap."""
        region = db.Region(box(0, bottom, self.width, top))
        if outer_at_bottom:
            hole = box(side, bottom + outer, self.width - side, top - inner)
        else:
            hole = box(side, bottom + inner, self.width - side, top - outer)
        if not self.solid and hole.width() >= um(0.21) and hole.height() >= um(0.21):   # Act.b
            region -= db.Region(hole)
        return region

    def pmos_implant(self):
        left = NTAP_SIDE + PSD_TO_NTAP
        right = self.width - left
        if self.solid or right - left < 0.31:                         # pSD.a
            return
        self.add(PSD, box(left, NTAP_INNER[1] + PSD_TO_NTAP, right, NTAP_OUTER[0] - PSD_TO_NTAP))
