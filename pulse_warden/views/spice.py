"""ngspice decks of the characteriser, and one way to run them."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpiceError(RuntimeError):
    pass


KIT = "ihp-sg13g2"
LIMITS = Path("signoff/hlib.limits.toml")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
RUN_LIMIT = 1800                        # s; a hung ngspice fails its job


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        """Library name, hlib_tt_1p20V_25C for 1.2 V and 25 C."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"hlib_{self.name}_{volts}V_{temp}C"


def corners(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise SpiceError(f"{path}: a corner has no {error.args[0]}") from None
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SpiceError(f"no {KIT} under PDK_ROOT={root!r}")
    return Path(root) / KIT


def header(corner):
    models = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise SpiceError(f"{models}: missing")
    return [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"{osdi / name}: missing")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


# NETLISTS
def ports(netlist, cell):
    """Port order of the cell's .subckt line in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"{path}: missing; run signoff extract first")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)$", text, re.M | re.I)
    if not found:
        raise SpiceError(f"{path}: no .subckt {cell}")
    if not re.search(r"^\.ends\b", text, re.M | re.I):
        raise SpiceError(f"{path}: .subckt {cell} has no .ends")
    names = found.group(1).split()
    for name in ("VDD", "VSS"):
        if name not in names:
            raise SpiceError(f"{path}: .subckt {cell} has no port {name}")
    return names


def number(value):
    return f"{value:.6g}"


# DECKS
def transient_deck(cell, netlist, corner, pin, inputs, outputs, points, vectors, held=(), pulled=()):
    """One deck that runs every point; a point sets the input ramp, load, window and side levels.

    The switching pin rises at t1, or with p0=1 falls there, and every point starts from its own
    operating point. Each held output is pulled by a conductance gpre toward the level that yic_NAME
    gives, from the operating point until tpre, before t1, and so floats at that level if its driver
    is off. Each pulled output has rpull to the level that ypull_NAME gives throughout.
    """
    order = ports(netlist, cell)
    lines = [f"* {cell} {pin} at {corner.name}", *header(corner), f".include {Path(netlist).resolve()}"]
    params = {"ramp": 1e-11, "cload": 1e-15, "t1": 5e-11, "p0": 0}
    params.update({f"v_{name}": 0.0 for name in inputs if name != pin})
    params.update({"gpre": 1e-3, "tpre": 1e-9, **{f"yic_{name}": 0 for name in held}} if held else {})
    params.update({"rpull": 1e5, **{f"ypull_{name}": 0 for name in pulled}} if pulled else {})
    lines.append(".param " + " ".join(f"{name}={number(value)}" for name, value in params.items()))
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {{p0*vdd}} {{t1}} {{p0*vdd}} {{t1+ramp}} {{(1-p0)*vdd}})")
    for name in inputs:
        if name != pin:
            lines.append(f"v{name.lower()} {name.lower()} 0 {{v_{name}*vdd}}")
    lines.append(f"xdut {' '.join(name.lower() for name in order)} {cell}")
    for name in outputs:
        lines.append(f"c{name.lower()} {name.lower()} 0 {{cload}}")
    if held:
        lines.append("vgpre gpre 0 pwl(0 {gpre} {tpre-30e-12} {gpre} {tpre} 0)")
    for name in held:
        lines.append(f"bpre_{name.lower()} {name.lower()} 0 i=v(gpre)*(v({name.lower()})-yic_{name}*vdd)")
    for name in pulled:
        lines += [f"rpull_{name.lower()} {name.lower()} pull_{name.lower()} {{rpull}}",
                  f"vpull_{name.lower()} pull_{name.lower()} 0 {{ypull_{name}*vdd}}"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(points):
        for name, value in point["params"].items():
            lines.append(f"alterparam {name}={number(value)}")
        lines += ["reset", f"tran {number(point['step'])} {number(point['stop'])}",
                  f"wrdata {point['file']} {' '.join(vectors)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, netlist, corner, inputs, vectors):
    """Operating point of every input vector, printed as leak_K in W drawn from VDD and the inputs.

    Gate leakage is fed by the input drivers, so their sources count as well as VDD.
    """
    order = ports(netlist, cell)
    lines = [f"* {cell} leakage at {corner.name}", *header(corner), f".include {Path(netlist).resolve()}"]
    if inputs:
        lines.append(".param " + " ".join(f"v_{name}=0" for name in inputs))
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name in inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 {{v_{name}*vdd}}")
    lines.append(f"xdut {' '.join(name.lower() for name in order)} {cell}")
    lines.append(".control")
    for index, vector in enumerate(vectors):
        for name, value in vector.items():
            lines.append(f"alterparam v_{name}={int(value)}")
        drawn = " + ".join(["v(vdd)*i(vdd)", *(f"v({name.lower()})*i(v{name.lower()})" for name in inputs)])
        lines += ["reset", "op", f"let leak_{index} = -({drawn})", f"print leak_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_deck(cell, netlist, corner, levels, frequency, inputs=None):
    """Small-signal admittance of each output held at a share of VDD, printed as cout_NAME in F.

    A driven output sits at the level that the cell drives, so no DC current flows, and the imaginary
    part of its current over 2 pi f is the capacitance whatever the conductance of the driver. A
    floating output is held at VDD/2 with its inputs where its driver is off.
    """
    order = ports(netlist, cell)
    lines = [f"* {cell} output capacitance at {corner.name}", *header(corner), f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name, level in (inputs or {}).items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {{{int(level)}*vdd}}")
    for name, level in levels.items():
        lines.append(f"vout_{name.lower()} {name.lower()} 0 dc {{{float(level):g}*vdd}} ac 1")
    lines.append(f"xdut {' '.join(name.lower() for name in order)} {cell}")
    lines += [".control", f"ac lin 1 {number(frequency)} {number(frequency)}"]
    for name in levels:
        lines += [f"let cout_{name.lower()} = -imag(i(vout_{name.lower()}))/(2*pi*{number(frequency)})",
                  f"print cout_{name.lower()}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING
ERRORS = re.compile(r"^(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix)", re.I | re.M)


def run(deck, folder, name="run"):
    """Runs deck in folder with one thread; any error line or a non-zero exit fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=RUN_LIMIT, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {RUN_LIMIT} s") from None
    text = log.read_text(errors="replace")
    problem = ERRORS.search(text)
    if done.returncode or problem:
        line = problem.group(0).strip() if problem else f"exit {done.returncode}"
        raise SpiceError(f"{path}: ngspice failed ({line}); see {log}")
    return text
