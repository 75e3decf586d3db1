"""One ngspice process a search: the cell under its load, struck at one node, driven through a pipe."""

import os
import re
import selectors
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..views import spice
from . import hold

LOADS = 4                    # HINV_X1 inputs on the output
LOAD_CELL = "HINV_X1"
RISE = 5e-12                 # s, QCRIT.pulse
FALL = 50e-12
DELAY = 50e-12               # s, both delays of the EXP source
STOP = 1.5e-9                # s, transient of one trial
STEP = 5e-12                  # s, also the longest time step; 20 ps moved HINV_X1's figure by 4%
REPLY_LIMIT = 300              # s; a hung ngspice fails its search
RAIL_SHARE = 0.1             # the output must sit this close to a rail at the operating point

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBLEM = re.compile(r"error|warning: .*not found|timestep too small|singular matrix|aborted|failed|"
                     r"no such vector|unknown|could not", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Strike:
    cell: object                 # netlist.Cell
    load: object                 # netlist.Cell of LOAD_CELL
    node: str
    vector: tuple                # (input, level) pairs
    held: object = None          # hold.Held where the output floats at the vector

    def label(self):
        levels = " ".join(f"{name}:{level}" for name, level in self.vector)
        text = f"{self.cell.name} node {self.node}" + (f", inputs {levels}" if levels else "")
        return text if self.held is None else f"{text} held {self.held.level}"

    @property
    def time(self):
        """Start of the strike's current; a held output is struck after its split."""
        return DELAY if self.held is None else hold.SPLIT + hold.AFTER

    @property
    def stop(self):
        """End of a trial's transient, which leaves every strike the same time to settle."""
        return STOP if self.held is None else STOP - DELAY + self.time


def deck(strike, header):
    """The circuit of one search; the charge q and its sense are parameters that the trials alter."""
    cell, load = strike.cell, strike.load
    files = []
    for path in (cell.path, load.path):
        resolved = Path(path).resolve()
        if resolved not in files:
            files.append(resolved)
    output = cell.output.lower()
    lines = [f"* critical charge of {strike.label()}", *header, *(f".include {path}" for path in files)]

    # The sense is named so because sgn is a function of ngspice's expressions, and a
    # parameter of that name leaves the source at zero without a message.
    lines += [".param q=0 sense=1", f".param amp={{sense*q/{FALL - RISE:.6g}}}"]
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    levels = dict(strike.vector)
    for name in cell.inputs:
        if strike.held is not None and name == strike.held.moved:
            before = dict(strike.held.before)[name]
            edge = [hold.SPLIT - hold.RAMP / 2, hold.SPLIT + hold.RAMP / 2]
            lines.append(f"v_{name.lower()} {name.lower()} 0 pwl(0 {{{before}*vdd}} {edge[0]:.6g} {{{before}*vdd}} "
                         f"{edge[1]:.6g} {{{levels[name]}*vdd}})")
        else:
            lines.append(f"v_{name.lower()} {name.lower()} 0 {{{levels[name]}*vdd}}")
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")

    # LOAD
    for index in range(1, LOADS + 1):
        nets = {port: f"load_{index}" for port in load.ports}
        nets.update({load.inputs[0]: output, "VDD": "vdd", "VSS": "vss"})
        lines.append(f"xload_{index} {' '.join(nets[port] for port in load.ports)} {load.name}")

    # STRIKE
    # A top-level net named xdut.NODE is the instance's inner net, so the source reaches it.
    target = output if strike.node == cell.output else f"xdut.{strike.node.lower()}"
    lines.append(f"istrike 0 strike exp(0 {{amp}} {strike.time:.6g} {RISE:.6g} {strike.time:.6g} {FALL:.6g})")
    lines.append(f"vstrike strike {target} 0")
    lines.append(".end")
    return "\n".join(lines) + "\n", target


class Session:
    """An ngspice process in pipe mode; each command's reply is read up to an echoed mark."""

    def __init__(self, strike, header, folder):
        self.strike = strike
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        text, self.target = deck(strike, header)
        (self.folder / "strike.sp").write_text(text)
        self.log = (self.folder / "strike.log").open("w")
        self.marks = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "strike.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.pending = b""
        self.level = self.output = self.vdd = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.selector.close()
        self.log.close()

    def fail(self, message):
        raise SimulationError(f"{self.strike.label()}: {message}; see {self.folder / 'strike.log'}")

    def command(self, *lines):
        self.marks += 1
        mark = f"@@reply{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {mark}\n")
            self.process.stdin.flush()
        except OSError:
            self.fail("ngspice stopped")
        reply, deadline = [], time.monotonic() + REPLY_LIMIT
        while True:
            line = self.read_line(deadline)
            self.log.write(line + "\n")
            if line.strip() == mark:
                break
            reply.append(line)
        for line in reply:
            text = re.sub(r"^ngspice \d+ -> ", "", line)
            if text != line:
                continue                 # the command echoed back
            if PROBLEM.search(text):
                self.fail(f"ngspice said '{text.strip()}'")
        return reply

    def read_line(self, deadline):
        # Read the pipe's bytes directly, because a text stream's own buffer hides lines from select.
        while b"\n" not in self.pending:
            if not self.selector.select(timeout=max(0.0, deadline - time.monotonic())):
                self.process.kill()
                self.fail(f"no reply within {REPLY_LIMIT} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.fail(f"ngspice ended (exit {self.process.wait()})")
            self.pending += chunk
        line, _, self.pending = self.pending.partition(b"\n")
        return line.decode(errors="replace")

    def value(self, reply, name):
        found = [float(match.group(1)) for line in reply
                 for match in [re.match(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", line)] if match]
        if len(found) != 1:
            self.fail(f"{len(found)} values of {name} printed")
        return found[0]

    # STEPS
    def operating_point(self):
        """Levels at the operating point; the node's level sets the sense of every strike."""
        if self.strike.held is not None:
            return self.held_point()
        output = self.strike.cell.output.lower()
        probes = dict.fromkeys((f"v({self.target})", f"v({output})", "v(vdd)"))
        reply = self.command("op", f"print {' '.join(probes)}")
        self.level = self.value(reply, f"v({self.target})")
        self.output = self.value(reply, f"v({output})")
        self.vdd = self.value(reply, "v(vdd)")
        if min(self.output, self.vdd - self.output) > RAIL_SHARE * self.vdd:
            self.fail(f"output at {self.output:.4g} V at the operating point, not at a rail")
        self.command(f"alterparam sense={self.sense}")
        return self.level, self.output

    def held_point(self):
        """Levels at the strike's start in a run without charge, since a floating output has no operating point."""
        output = self.strike.cell.output.lower()
        at = f"at={self.strike.time:.6g}"
        reply = self.transient(0, f"meas tran node_at find v({self.target}) {at}",
                               f"meas tran output_at find v({output}) {at}", f"meas tran vdd_at find v(vdd) {at}")
        self.level = self.value(reply, "node_at")
        self.output = self.value(reply, "output_at")
        self.vdd = self.value(reply, "vdd_at")
        held = self.strike.held.level
        # coupling from the split may push the output past its own rail, which still holds the level
        toward_other = self.output if held == 0 else self.vdd - self.output
        if toward_other > RAIL_SHARE * self.vdd:
            self.fail(f"output at {self.output:.4g} V at the strike, not held at {held}")
        self.command(f"alterparam sense={self.sense}")
        return self.level, self.output

    @property
    def sense(self):
        """-1 removes charge from a node at 1, +1 adds it to a node at 0."""
        return -1 if self.level > self.vdd / 2 else 1

    def transient(self, charge, *measures):
        stop = self.strike.stop
        return self.command(f"alterparam q={charge:.6g}", "reset", f"tran {STEP:.6g} {stop:.6g}", *measures)

    def trial(self, charge):
        """True when the charge moves the output across VDD/2 after the strike's start."""
        if self.level is None:
            self.operating_point()
        output = self.strike.cell.output.lower()
        after = "" if self.strike.held is None else f" from={self.strike.time:.6g}"
        reply = self.transient(charge, f"meas tran out_min min v({output}){after}",
                               f"meas tran out_max max v({output}){after}")
        low, high = self.value(reply, "out_min"), self.value(reply, "out_max")
        if self.output > self.vdd / 2:
            return low < self.vdd / 2
        return high > self.vdd / 2

    def injected(self, charge):
        """Charge that the source drives into the node over the transient, from its current."""
        if self.level is None:
            self.operating_point()
        reply = self.transient(charge, f"meas tran injected integ i(vstrike) from=0 to={self.strike.stop:.6g}")
        return self.value(reply, "injected")

    def held_for(self, window=hold.WINDOW, points=hold.POINTS):
        """(seconds, outcome) of the held output over a window from the split, with no charge."""
        if self.strike.held is None:
            self.fail("a hold run needs a held output")
        output = self.strike.cell.output.lower()
        stop, step = hold.SPLIT + window, window / points
        path = self.folder / "hold.txt"
        path.unlink(missing_ok=True)
        reply = self.command("alterparam q=0", "reset", f"tran {step:.6g} {stop:.12g} 0 {step:.6g}",
                             f"meas tran vdd_at find v(vdd) at={hold.SPLIT:.6g}",
                             "set wr_singlescale", "set wr_vecnames", f"wrdata {path.name} v({output})")
        self.vdd = self.value(reply, "vdd_at")
        try:
            times, volts = hold.read_waveform(path)
            return hold.hold_time(times, volts, self.vdd, self.strike.held.level, hold.SPLIT, window)
        except hold.HoldError as error:
            self.fail(str(error))
