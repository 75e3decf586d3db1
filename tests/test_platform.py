import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CELLS = ["HINV_X1", "HBUF_X2", "HMAJ3_X1", "TAP", "FILL", "TIEHI", "TIELO"]
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


@pytest.fixture(scope="module")
def platform():
    spec = importlib.util.spec_from_file_location("platform_script", REPO / "scripts" / "platform.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def gds(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    for cell in CELLS:
        (folder / f"{cell}.gds").write_bytes(b"")
    return folder


def libraries():
    return {"typ": REPO / "lib" / "hlib_tt_1p20V_25C.lib", "slow": REPO / "lib" / "hlib_ss_1p08V_125C.lib"}


def test_merged_lef_holds_the_site_and_every_cell_once(platform):
    text = platform.merged_lef(REPO / "lef", CELLS)
    assert text.count("VERSION 5.8 ;") == 1 and text.count("END LIBRARY") == 1
    assert text.index("SITE hlib_site") < text.index("MACRO HINV_X1")
    assert [text.count(f"MACRO {cell}\n") for cell in CELLS] == [1] * len(CELLS)


def test_platform_replaces_the_kit_cells(platform, gds, tmp_path):
    out = platform.build(FLOW_HOME, tmp_path / "hlib", CELLS, REPO / "lef", libraries(), gds)
    config = (out / "config.mk").read_text()
    assert "PLACE_SITE = hlib_site" in config and "FILL_CELLS = FILL" in config and "TAP_CELL_NAME = TAP" in config
    assert "sg13g2_" not in config.replace("sg13g2_tech.lef", "").replace("sg13g2_minimal", "")
    assert "TIEHI_CELL_AND_PORT = TIEHI HI" in config and "TIELO_CELL_AND_PORT = TIELO LO" in config
    assert "SKIP_REPAIR_TIE_FANOUT = 1" in config
    assert "-pitch {10.08} -offset {0} -followpins" in (out / "pdn.tcl").read_text()
    assert "tapcell_master TAP" in (out / "tapcell.tcl").read_text()
    assert sorted(path.name for path in (out / "lef").iterdir()) == ["hlib.lef", "sg13g2_tech.lef"]
    assert sorted(path.name for path in (out / "gds").iterdir()) == sorted(f"{cell}.gds" for cell in CELLS)


def test_missing_cell_view_stops(platform, gds, tmp_path):
    (gds / "TAP.gds").unlink()
    with pytest.raises(platform.PlatformError, match="no GDS of TAP"):
        platform.build(FLOW_HOME, tmp_path / "hlib", CELLS, REPO / "lef", libraries(), gds)
    with pytest.raises(platform.PlatformError, match="no LEF of NOCELL"):
        platform.merged_lef(REPO / "lef", CELLS + ["NOCELL"])


def test_platform_without_its_tie_cells_stops(platform, gds, tmp_path):
    with pytest.raises(platform.PlatformError, match="names the tie cell TIELO, which is not among the cells"):
        platform.build(FLOW_HOME, tmp_path / "hlib", [cell for cell in CELLS if cell != "TIELO"], REPO / "lef",
                       libraries(), gds)


def test_missing_flow_stops(platform, gds, tmp_path):
    with pytest.raises(platform.PlatformError, match="no ihp-sg13g2 platform"):
        platform.build(tmp_path / "noflow", tmp_path / "hlib", CELLS, REPO / "lef", libraries(), gds)


def test_truncated_lef_stops(platform, tmp_path):
    for name in ["hlib_site"] + CELLS:
        text = (REPO / "lef" / f"{name}.lef").read_text()
        (tmp_path / f"{name}.lef").write_text(text.replace("END LIBRARY", "") if name == "HBUF_X2" else text)
    with pytest.raises(platform.PlatformError, match="HBUF_X2.lef: does not end with END LIBRARY"):
        platform.merged_lef(tmp_path, CELLS)


# MAKEFILE DEFAULTS
# A shell without these must still hand the Makefile's defaults to the scripts it runs.
DEFAULTS = {"FLOW_HOME": "/opt/orfs/flow", "PDK_ROOT": "/opt/pdk", "PYTHON_EXE": "/opt/eda/bin/python3"}


@pytest.mark.parametrize("name", DEFAULTS)
def test_makefile_exports_its_default(tmp_path, name):
    probe = tmp_path / "probe.mk"
    probe.write_text(f"probe:\n\t@printenv {name}\n")
    environment = {key: value for key, value in os.environ.items()
                   if key not in (*DEFAULTS, "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "-s", "-f", "Makefile", "-f", str(probe), "PYTHON=python3", "probe"],
                            cwd=REPO, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == DEFAULTS[name]
