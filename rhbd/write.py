# ----------------------------------------------------------------------------
# write.py  first-edge write bench of the DICE flip-flops
# ----------------------------------------------------------------------------
"""First rising CLK edges at which a flip-flop does not take a new D.

D is driven by an instance of rhbd_inv_x1, because an ideal ramp on D hides a write path
that the real driver cannot overcome. A flip-flop with a RESET_B pin holds it at the supply in
the ordinary runs and gets one more run, in which it must take D = 1 on the first rising edge
after RESET_B is released."""

import argparse
import concurrent.futures
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rhbd import ROOT, RhbdError
from rhbd.characterise import spice

DRIVER         = "rhbd_inv_x1"
DRIVER_NETLIST = ROOT / "build" / "extracted" / f"{DRIVER}.spice"
FLOP_PINS      = ("D", "CLK", "Q")
RESET_PIN      = "RESET_B"
DRIVER_PINS    = ("A", "Y")

# ----------------------------------------------------------------------------
# Stimulus, in ns and fF
# ----------------------------------------------------------------------------

PERIOD       = 4.0      # CLK high and low for 2 ns each
FIRST_EDGE   = 1.0      # start of the first CLK rise
RAMP         = 0.1      # rail to rail, CLK and the driver's input
EDGES        = 3        # two edges set the old value, the third must take the new one
SETUP        = 1.5      # driver input ramp starts this long before the capture edge
RELEASE      = 1.5      # RESET_B ramp starts this long before the capture edge, with CLK low
SAMPLE_AFTER = 1.0      # Q is judged this long after the capture edge's midpoint
LOAD_FF      = 20.0
LEVEL        = 0.1      # share of vdd that Q may stand from its rail
STEP         = 0.005

PARAMETER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$|^\{.*\}$|^'.*'$", re.I)


@dataclass(frozen=True)
class Run:
    cell: str
    value: int
    netlist: Path
    ports: tuple
    folder: Path
    release: bool = False

    @property
    def where(self):
        after = f" after {RESET_PIN} release" if self.release else ""
        return f"{self.cell}, D to {self.value}{after}"

    @property
    def reset(self):
        return RESET_PIN in (port.upper() for port in self.ports)


@dataclass(frozen=True)
class Capture:
    run: Run
    held: float
    captured: float
    missed: bool


@dataclass(frozen=True)
class Setup:
    corner: spice.Corner
    header: list
    driver: Path
    driver_ports: tuple
    folder: Path


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def capture_edge():
    return FIRST_EDGE + (EDGES - 1) * PERIOD


def data_change():
    return capture_edge() - SETUP


def held_at():
    return data_change() - RAMP


def release_at():
    return capture_edge() - RELEASE


def sample_at():
    return capture_edge() + RAMP / 2 + SAMPLE_AFTER


def stop_at():
    return sample_at() + 0.5


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _ports(path, cell, pins, optional=()):
    ports = spice.subckt_ports(path, cell)
    upper = [port.upper() for port in ports]
    wanted = set(pins) | set(optional) | set(spice.SUPPLIES)
    missing = [pin for pin in (*pins, *spice.SUPPLIES) if pin not in upper]
    if missing:
        raise RhbdError(f"{cell}: netlist {path} has no port {missing[0]}")
    extra = [port for port in ports if port.upper() not in wanted]
    if extra:
        raise RhbdError(f"{cell}: netlist {path} has port {extra[0]}, which the write bench cannot drive")
    return tuple(ports)


def check_values(path):
    """Refuse a parameter that is not a whole number. ngspice reads a number up to its first
    stray character and says nothing, so w=0.4#2u would simulate a width of 0.4 m."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise RhbdError(f"netlist {path} not found") from None
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    for line in lines:
        if line.startswith(("*", ".")):
            continue
        for word in re.sub(r"\s*=\s*", "=", line).split()[1:]:
            if "=" in word and not PARAMETER.match(word.split("=", 1)[1]):
                raise RhbdError(f"netlist {path}: cannot read '{word}' in '{line}'")


def find_netlist(cell, netlists):
    """The first netlist that defines CELL."""
    header = re.compile(rf"^\s*(?i:\.subckt)\s+{re.escape(cell)}(\s|$)", re.M)
    for path in netlists:
        try:
            text = Path(path).read_text(errors="replace")
        except OSError:
            raise RhbdError(f"{cell}: netlist {path} not found") from None
        if header.search(text):
            return Path(path)
    named = ", ".join(str(path) for path in netlists) or "no netlist"
    raise RhbdError(f"{cell}: no .subckt {cell} in {named}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(run, setup):
    vdd, old = setup.corner.vdd, 1 - run.value
    lines = [f"* write bench, {run.where}, at {setup.corner.name}, written by rhbd.write", *setup.header]
    if Path(setup.driver).resolve() != Path(run.netlist).resolve():
        lines.append(f'.include "{Path(setup.driver).resolve()}"')
    lines += spice.instance(run.cell, run.netlist, run.ports, setup.corner)

    # The driver's input is the ideal source, so D carries rhbd_inv_x1's own edge
    input_new = vdd * old
    input_old = input_new if run.release else vdd * run.value
    start, end = data_change(), data_change() + RAMP
    lines.append(f"va a 0 pwl(0 {input_old:g} {start:g}n {input_old:g} {end:g}n {input_new:g})")

    # In the release run D stands at 1 throughout, so the edges taken while RESET_B is low
    # must leave Q at 0 and the first edge after the release must write the 1
    if run.release:
        start, end = release_at(), release_at() + RAMP
        lines.append(f"vreset reset_b 0 pwl(0 0 {start:g}n 0 {end:g}n {vdd:g})")
    elif run.reset:
        lines.append(f"vreset reset_b 0 {vdd:g}")

    driver = {"A": "a", "Y": "d", "VDD": "vdd", "VSS": "vss"}
    lines.append(f"xdriver {' '.join(driver[port.upper()] for port in setup.driver_ports)} {DRIVER}")
    width = PERIOD / 2 - RAMP
    lines.append(f"vclk clk 0 pulse(0 {vdd:g} {FIRST_EDGE:g}n {RAMP:g}n {RAMP:g}n {width:g}n {PERIOD:g}n)")
    lines.append(f"cload q 0 {LOAD_FF:g}f")

    lines += [".control",
              f"tran {STEP:g}n {stop_at():g}n 0 {STEP:g}n",
              f"meas tran q_held find v(q) at={held_at():g}n",
              f"meas tran q_captured find v(q) at={sample_at():g}n",
              "print q_held",
              "print q_captured",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def judge(run, setup, text, log):
    found, failed = spice.values(text), spice.failed_measures(text)
    levels = {}
    for name in ("q_held", "q_captured"):
        value = found.get(name)
        if value is None:
            reason = "measure failed" if name in failed else "no value printed"
            raise RhbdError(f"{run.where} at {setup.corner.name}: {reason} for {name} (see {log})")
        if not math.isfinite(value):
            raise RhbdError(f"{run.where} at {setup.corner.name}: {name} is {value} (see {log})")
        levels[name] = value

    # A flip-flop that never took the old value has not shown a capture of the new one
    vdd, margin = setup.corner.vdd, LEVEL * setup.corner.vdd
    held = abs(levels["q_held"] - vdd * (1 - run.value)) <= margin
    captured = abs(levels["q_captured"] - vdd * run.value) <= margin
    return Capture(run, levels["q_held"], levels["q_captured"], not (held and captured))


def simulate(run, setup):
    log = run.folder / "write.log"
    text = spice.run(deck(run, setup), run.folder, "write", f"{run.where} at {setup.corner.name}")
    return judge(run, setup, text, log)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def plan(cells, netlists, setup):
    runs = []
    for cell in cells:
        path = find_netlist(cell, netlists)
        check_values(path)
        ports = _ports(path, cell, FLOP_PINS, (RESET_PIN,))
        for value in (1, 0):
            runs.append(Run(cell, value, path, ports, Path(setup.folder) / f"{cell}.d{value}"))
        if runs[-1].reset:
            runs.append(Run(cell, 1, path, ports, Path(setup.folder) / f"{cell}.release", release=True))
    return runs


def execute(runs, setup, count=None):
    """Every run in a pool; the failure of the first run in order is raised."""
    workers = count or min(len(runs), len(os.sched_getaffinity(0))) or 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, run, setup) for run in runs]
        concurrent.futures.wait(futures)
    for future in futures:
        if future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


def bench(cells, netlists, driver, corner, header, folder):
    driver = Path(driver)
    check_values(driver)
    setup = Setup(corner, header, driver, _ports(driver, DRIVER, DRIVER_PINS), Path(folder))
    return execute(plan(cells, netlists, setup), setup)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python -m rhbd.write",
                                     description="first-edge write bench of DICE flip-flops")
    parser.add_argument("cells", nargs="+", metavar="CELL",
                        help=f"flip-flops with pins D, CLK, Q, VDD and VSS, and {RESET_PIN} where they have a reset")
    parser.add_argument("--netlist", action="append", default=[], metavar="PATH",
                        help="netlist holding flip-flops (under signoff, $SIGNOFF_NETLIST comes first)")
    parser.add_argument("--driver", metavar="PATH", default=str(DRIVER_NETLIST),
                        help=f"netlist of {DRIVER} (default: the extracted one in build/extracted)")
    parser.add_argument("--corner", metavar="NAME",
                        help="a corner of the locked limits file, outside signoff (default: tt)")
    parser.add_argument("--folder", metavar="DIR",
                        help="run folders (default: $SIGNOFF_DIR under signoff, else build/write/CORNER)")
    args = parser.parse_args(argv)

    try:
        corner, header = spice.corner_from(environment, args.corner)
        netlists = [Path(path) for path in args.netlist]
        if environment.get("SIGNOFF_NETLIST"):
            netlists.insert(0, Path(environment["SIGNOFF_NETLIST"]))
        folder = args.folder or environment.get("SIGNOFF_DIR") or ROOT / "build" / "write" / corner.name
        captures = bench(list(dict.fromkeys(args.cells)), netlists, args.driver, corner, header, folder)
    except RhbdError as error:
        print(f"rhbd.write: {error}", file=sys.stderr)
        return 1

    # Lines other than the figure carry no equals sign, because signoff reads every such line
    for capture in captures:
        verdict = "missed" if capture.missed else "taken"
        held, captured = (round(level, 3) + 0.0 for level in (capture.held, capture.captured))
        print(f"# {capture.run.where}: Q {held:.3f} V before and {captured:.3f} V after the first edge, {verdict}")
    print(f"missed_captures = {sum(capture.missed for capture in captures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
