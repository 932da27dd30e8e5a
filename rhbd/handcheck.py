# ----------------------------------------------------------------------------
# handcheck.py  own ngspice check of the flip-flop CLK to Q delay
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rhbd import ROOT, RhbdError, kit_dir
from rhbd.compare import lookup
from rhbd.liberty import corner_name, corners, parse

CELL       = "rhbd_dffdice_x1"
PORTS      = ("D", "CLK", "Q", "VDD", "VSS")
CORNER     = "tt"
TRANSITION = 0.0966   # ns, CLK 20 to 80 %
TOLERANCE  = 0.05     # share of the Liberty value

# The stated point of the library (0.0234 pF) gives Q rise and fall delays only
# 2.5 % apart, which a 5 % tolerance could not tell from a swapped edge. The
# largest load of the grid puts them 12 to 14 % apart, so the check is made there.
LOAD = 0.3            # pF

# Clock and data schedule of the deck (ns). Edge 1 writes a 0 into a slave of
# unknown start state, edge 2 gives the Q rise and edge 3 the Q fall.
CLOCK_RISES = (1.0, 6.0, 11.0)
CLOCK_FALLS = (3.5, 8.5)
DATA_RISE   = 4.5
DATA_FALL   = 9.5
STOP        = 15.0
STEP        = 0.001    # largest time step

EDGES  = ("rise", "fall")
VALUE  = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)
FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!", re.I)
ERROR  = re.compile(r"^\s*(error\b|fatal\b)|fatal error|simulation\(s\) aborted|timestep too small", re.I)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def liberty_delays(path, cell=CELL, point=(TRANSITION, LOAD)):
    """The cell_rise and cell_fall (ns) of the CLK rising_edge arc of pin Q at a point."""
    library = parse(path)
    found = [group for group in library.children("cell") if group.args == [cell]]
    if len(found) != 1:
        raise RhbdError(f"Liberty {path}: {cell} is not in the library" if not found
                        else f"Liberty {path}: {cell} is there {len(found)} times")
    pins = [group for group in found[0].children("pin") if group.args == ["Q"]]
    if len(pins) != 1:
        raise RhbdError(f"Liberty {path}: {cell} has {len(pins)} pin Q groups")
    arcs = [timing for timing in pins[0].children("timing")
            if timing.attributes.get("related_pin") == "CLK"
            and timing.attributes.get("timing_type") == "rising_edge"]
    where = f"Liberty {path}: {cell} CLK to Q"
    if len(arcs) != 1:
        raise RhbdError(f"{where}: expected one rising_edge timing group, found {len(arcs)}")
    delays = {}
    for edge in EDGES:
        tables = arcs[0].children(f"cell_{edge}")
        if len(tables) != 1:
            raise RhbdError(f"{where}: expected one cell_{edge} table, found {len(tables)}")
        delays[edge] = lookup(tables[0], where, point)
    return delays


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def netlist_ports(path, cell=CELL):
    try:
        text = Path(path).read_text()
    except OSError:
        raise RhbdError(f"netlist {path} not found") from None
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(word for word in words[2:] if "=" not in word)
    raise RhbdError(f"netlist {path} has no .subckt {cell}")


def _ns(value):
    return f"{value:.6g}n"


def _ramps(start_level, times, ramp, vdd):
    """PWL points of a signal that toggles at each time with a straight ramp."""
    level = start_level
    points = [(0.0, level)]
    for time in times:
        points += [(time, level), (time + ramp, vdd - level)]
        level = vdd - level
    return " ".join(f"{_ns(time)} {value:g}" for time, value in points)


def spiceinit():
    osdi = sorted((kit_dir() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise RhbdError(f"no OSDI models under {kit_dir() / 'libs.tech' / 'ngspice' / 'osdi'}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n"


def deck(netlist, corner, transition=TRANSITION, load=LOAD):
    """A transient deck of three clock edges with 50 % crossing measurements."""
    models = kit_dir() / "libs.tech" / "ngspice" / "models"
    vdd = corner["vdd"]
    half = vdd / 2

    # The characteriser's ramp runs rail to rail, so its 20 to 80 % share is 0.6 of it
    ramp = transition / 0.6
    clock = sorted(CLOCK_RISES + CLOCK_FALLS)
    nodes = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    ports = " ".join(nodes[port] for port in PORTS)
    rise_window = _ns(CLOCK_FALLS[0] + 1.0)
    fall_window = _ns(CLOCK_FALLS[1] + 1.0)

    lines = [
        f"* {CELL} CLK to Q hand check, {corner['name']} corner",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
        f".include \"{Path(netlist).resolve()}\"",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        "",
        "* supplies and stimulus",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"vclk clk 0 pwl({_ramps(0.0, clock, ramp, vdd)})",
        f"vd   d   0 pwl({_ramps(0.0, (DATA_RISE, DATA_FALL), ramp, vdd)})",
        "",
        "* device and load",
        f"xdut {ports} {CELL}",
        f"cload q 0 {load:g}p",
        "",
        f".tran {_ns(STEP)} {_ns(STOP)}",
        "",
        "* 50 % crossings",
        f".meas tran q_rise trig v(clk) val={half:g} td={rise_window} rise=1 "
        f"targ v(q) val={half:g} td={rise_window} rise=1",
        f".meas tran q_fall trig v(clk) val={half:g} td={fall_window} rise=1 "
        f"targ v(q) val={half:g} td={fall_window} fall=1",
        "",
        "* Q levels before each measured edge and at the end",
        f".meas tran q_before_rise find v(q) at={_ns(CLOCK_RISES[1] - 0.1)}",
        f".meas tran q_before_fall find v(q) at={_ns(CLOCK_RISES[2] - 0.1)}",
        f".meas tran q_end find v(q) at={_ns(STOP)}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run and measurements
# ----------------------------------------------------------------------------

def simulate(netlist, corner, folder, load=LOAD):
    """Run the deck in its own folder and return the ngspice output."""
    ports = netlist_ports(netlist)
    if ports != PORTS:
        raise RhbdError(f"netlist {netlist}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    if not shutil.which("ngspice"):
        raise RhbdError("ngspice is not on PATH")
    models = kit_dir() / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        if not (models / name).is_file():
            raise RhbdError(f"kit model library {models / name} not found")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "hand.sp").write_text(deck(netlist, corner, load=load))
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "hand.log").write_text(done.stdout)
    if done.returncode != 0:
        raise RhbdError(f"ngspice exit code {done.returncode} (see {folder / 'hand.log'})")
    return done.stdout


def measured_delays(text, vdd, where="ngspice output"):
    """Q rise and fall delays (ns) from the printed measurements, after the Q level checks."""
    lines = text.splitlines()
    for failed in map(FAILED.match, lines):
        if failed:
            raise RhbdError(f"{where}: measurement {failed[1]} failed")
    for line in lines:
        if ERROR.search(line):
            raise RhbdError(f"{where}: ngspice error '{line.strip()}'")
    found = {}
    for match in map(VALUE.match, lines):
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise RhbdError(f"{where}: {match[1]} is not a number ({match[2]})") from None

    names = ("q_rise", "q_fall", "q_before_rise", "q_before_fall", "q_end")
    for name in names:
        if name not in found:
            raise RhbdError(f"{where}: no {name} measurement printed")
        if not math.isfinite(found[name]):
            raise RhbdError(f"{where}: {name} is {found[name]}")

    # Q must sit within 10 % of a rail before each edge, or the edge measured is not the one named
    for name, expected in (("q_before_rise", 0.0), ("q_before_fall", vdd), ("q_end", 0.0)):
        if abs(found[name] - expected) > 0.1 * vdd:
            raise RhbdError(f"{where}: Q is {found[name]:.3g} V at {name}, expected {expected:g} V")
    return {"rise": found["q_rise"] * 1e9, "fall": found["q_fall"] * 1e9}


def check(name, simulated, liberty, tolerance=TOLERANCE):
    """The error of the Liberty value against the simulated one; past tolerance raises."""
    for label, value in (("simulated", simulated), ("Liberty", liberty)):
        if (not isinstance(value, (int, float)) or isinstance(value, bool)
                or not math.isfinite(value) or value <= 0):
            raise RhbdError(f"{name}: {label} delay {value!r} is not a positive number")
    error = liberty / simulated - 1
    if abs(error) > tolerance:
        raise RhbdError(f"{name}: Liberty {liberty:.4g} ns against simulated {simulated:.4g} ns, "
                        f"{error:+.2%} (tolerance {tolerance:.0%})")
    return error


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(build):
    build = Path(build)
    found = [corner for corner in corners() if corner.get("name") == CORNER]
    if len(found) != 1:
        raise RhbdError(f"locked limits: expected one {CORNER} corner, found {len(found)}")
    corner = found[0]
    library = build / "lib" / f"{corner_name(corner)}.lib"
    netlist = build / "extracted" / f"{CELL}.spice"

    liberty = liberty_delays(library)
    text = simulate(netlist, corner, build / "handcheck")
    simulated = measured_delays(text, corner["vdd"], where=str(build / "handcheck" / "hand.log"))

    print(f"{CELL} CLK to Q at {CORNER}, CLK transition {TRANSITION:g} ns, Q load {LOAD:g} pF")
    print(f"  {'edge':<6}{'Liberty (ns)':>14}{'ngspice (ns)':>14}{'error':>10}")
    misses = []
    for edge in EDGES:
        error = liberty[edge] / simulated[edge] - 1
        print(f"  {'Q ' + edge:<6}{liberty[edge]:>14.4f}{simulated[edge]:>14.4f}{error:>+10.2%}")
        try:
            check(f"{CELL} Q {edge}", simulated[edge], liberty[edge])
        except RhbdError as miss:
            misses.append(str(miss))
    if misses:
        raise RhbdError("; ".join(misses))
    print(f"rhbd.handcheck: both delays within {TOLERANCE:.0%}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.handcheck")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder")
    args = parser.parse_args(argv)
    try:
        run(args.build)
    except RhbdError as error:
        print(f"rhbd.handcheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
