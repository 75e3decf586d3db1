#!/usr/bin/env python3
"""Copies the flow's ihp-sg13g2 platform to build/platform/hlib and puts hlib's views in place of the kit's cells."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pulse_warden.layout.template import HEIGHT  # noqa: E402

# The kit's cell views, tie and clock-gate maps and memories are left behind, because hlib replaces them.
KEPT = ("sg13g2.lyp", "sg13g2.lyt", "sg13g2.map", "rcx_patterns.rules", "IHP_rcx_patterns.rules",
        "setRC.tcl", "fastroute.tcl", "fill.json", "drc", "lvs", "lef/sg13g2_tech.lef")

CONFIG = """\
# Written by scripts/platform.py from the ihp-sg13g2 platform of OpenROAD-flow-scripts, with hlib's cells.
export PROCESS = ihp-sg13g2

# CELLS
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/hlib.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/{typ}
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/{typ}
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/{slow}
export GDS_FILES = {gds}
export DONT_USE_CELLS =
export FILL_CELLS = FILL
export TAP_CELL_NAME = TAP
export MIN_BUF_CELL_AND_PORTS = HBUF_X2 A X

# TIE CELLS
# A block's netlist places its own tie cells, and the floorplan step's repair would replace them.
export TIEHI_CELL_AND_PORT = TIEHI HI
export TIELO_CELL_AND_PORT = TIELO LO
export SKIP_REPAIR_TIE_FANOUT = 1

# FLOORPLAN
export PLACE_SITE = hlib_site
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.65

# ROUTING
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
"""

# The kit's grid with followpins at hlib's row pitch: VDD and VSS alternate, so each repeats every two rows.
PDN = """\
# Written by scripts/platform.py: the ihp-sg13g2 grid with followpins at hlib's {pitch} um pitch.
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground
global_connect

set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}

define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{TopMetal1 TopMetal2}}
add_pdn_ring -grid {{grid}} -layers {{TopMetal1 TopMetal2}} -widths {{5.0}} -spacings {{2.0}} \\
  -core_offsets {{4.5}} -connect_to_pads
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{0.44}} -pitch {{{pitch}}} -offset {{0}} -followpins \\
  -extend_to_core_ring
add_pdn_stripe -grid {{grid}} -layer {{TopMetal1}} -width {{2.200}} -pitch {{75.6}} -offset {{13.600}} \\
  -extend_to_core_ring
add_pdn_stripe -grid {{grid}} -layer {{TopMetal2}} -width {{2.200}} -pitch {{75.6}} -offset {{13.600}} \\
  -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{Metal1 TopMetal1}}
add_pdn_connect -grid {{grid}} -layers {{TopMetal1 TopMetal2}}
"""

# Each hlib cell taps its own wells through its rings, so TAP only adds ties at the kit's
# latch-up distance (LU.b, 20 um) and the rows need no end caps.
TAPCELL = """\
# Written by scripts/platform.py.
cut_rows
tapcell -distance 20 -tapcell_master TAP
"""

# Horizontal layers on the 0.42 um pitch of the row's twelve Metal1 tracks, vertical ones on
# the 0.48 um site grid where the cells' pins lie.
TRACKS = """\
# Written by scripts/platform.py: hlib's row of twelve 0.42 um tracks and its 0.48 um site grid.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""


TIE_CELLS = ("TIEHI", "TIELO")


class PlatformError(RuntimeError):
    pass


def merged_lef(lef_folder, cells):
    """One cell LEF: the site first, then each cell's MACRO, with one header and one END LIBRARY."""
    site = (lef_folder / "hlib_site.lef").read_text()
    header, body = split_header(site, lef_folder / "hlib_site.lef")
    parts = [header, "\n", body]
    for cell in cells:
        path = lef_folder / f"{cell}.lef"
        if not path.is_file():
            raise PlatformError(f"{path}: no LEF of {cell}")
        parts += ["\n", split_header(path.read_text(), path)[1]]
    return "# Written by scripts/platform.py from hlib's LEF files.\n" + "".join(parts) + "\nEND LIBRARY\n"


def split_header(text, path):
    """The VERSION, BUSBITCHARS and DIVIDERCHAR lines, and what lies between them and END LIBRARY."""
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    header = [line for line in lines if re.match(r"(VERSION|BUSBITCHARS|DIVIDERCHAR)\b", line)]
    body = [line for line in lines if line not in header]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip() != "END LIBRARY":
        raise PlatformError(f"{path}: does not end with END LIBRARY")
    return "\n".join(header) + "\n", "\n".join(body[:-1]).strip() + "\n"


def build(flow_home, destination, cells, lef_folder, libraries, gds_folder):
    missing = [cell for cell in TIE_CELLS if cell not in cells]
    if missing:
        raise PlatformError(f"the platform names the tie cell {missing[0]}, which is not among the cells")
    source = Path(flow_home) / "platforms" / "ihp-sg13g2"
    if not source.is_dir():
        raise PlatformError(f"{source}: no ihp-sg13g2 platform under FLOW_HOME")
    if destination.exists():
        shutil.rmtree(destination)
    destination.mkdir(parents=True)

    # KIT FILES
    for item in KEPT:
        path = source / item
        if not path.exists():
            raise PlatformError(f"{path}: missing from the platform")
        target = destination / item
        target.parent.mkdir(parents=True, exist_ok=True)
        if path.is_dir():
            shutil.copytree(path, target)
        else:
            shutil.copy2(path, target)

    # HLIB VIEWS
    (destination / "lef" / "hlib.lef").write_text(merged_lef(lef_folder, cells))
    (destination / "lib").mkdir()
    for path in libraries.values():
        if not path.is_file():
            raise PlatformError(f"{path}: no Liberty")
        shutil.copy2(path, destination / "lib" / path.name)
    (destination / "gds").mkdir()
    for cell in cells:
        path = gds_folder / f"{cell}.gds"
        if not path.is_file():
            raise PlatformError(f"{path}: no GDS of {cell}; run make cells")
        shutil.copy2(path, destination / "gds" / path.name)

    # FLOW SETTINGS
    gds = " ".join(f"$(PLATFORM_DIR)/gds/{cell}.gds" for cell in cells)
    names = {corner: path.name for corner, path in libraries.items()}
    (destination / "config.mk").write_text(CONFIG.format(gds=gds, **names))
    (destination / "pdn.tcl").write_text(PDN.format(pitch=f"{2 * HEIGHT:.2f}"))
    (destination / "tapcell.tcl").write_text(TAPCELL)
    (destination / "make_tracks.tcl").write_text(TRACKS)
    return destination


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--typ", required=True, help="Liberty of the typical corner")
    parser.add_argument("--slow", required=True, help="Liberty of the slow corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "platform" / "hlib"))
    parser.add_argument("--lef", default=str(ROOT / "lef"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 2
    try:
        libraries = {"typ": Path(args.typ), "slow": Path(args.slow)}
        path = build(flow_home, Path(args.out), args.cells, Path(args.lef), libraries, Path(args.gds))
    except (PlatformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"platform: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
