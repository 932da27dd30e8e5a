# ----------------------------------------------------------------------------
# seu.py  single-strike screen of the DICE flip-flops
# ----------------------------------------------------------------------------
"""Strikes on the extracted DICE flip-flops, each read once every storage node has settled."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rhbd import ROOT, RhbdError
from rhbd.characterise import spice

# ----------------------------------------------------------------------------
# Strike and stimulus, in ns and fC
# ----------------------------------------------------------------------------

TAU_RISE   = 0.010
TAU_FALL   = 0.100
CHARGE     = 1000.0   # fC of every screen strike
FINE_STEP  = 0.005    # largest step for FINE_SPAN after the strike
FINE_SPAN  = 1.0
COARSE     = 0.05     # largest step elsewhere
EDGE       = 0.03     # CLK and D ramps, rail to rail
CLOCK_RISE = 0.2      # the edge that stores the value
CLOCK_FALL = 1.2      # for strikes with CLK low
DATA_FLIP  = 1.5      # D turns opposite the stored value, for clock-node strikes
STRIKE     = 2.5
WINDOW     = 8.0      # from the strike to the end of the run
BEFORE_FALL = (0.1, 0.3)   # master strikes this long before CLK falls
BEFORE_RISE = (0.1, 0.3)   # data gating strikes this long before CLK rises
LEVEL      = 0.1      # share of vdd within which a settled node stands
LOAD_FF    = 1.0
CLOCK_PHASES = {"clk_n": 0, "clk_b": 1}   # 1 where the node follows CLK, 0 where it is inverted
PORTS      = ("d", "clk", "q", "vdd", "vss")
RESET_PIN  = "reset_b"                     # held at the supply in every run
MOS        = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLY     = {"nmos": "vss", "pmos": "vdd"}


def amplitude(charge_fc, tau_rise=TAU_RISE, tau_fall=TAU_FALL):
    """Peak factor I0 in A of a double exponential carrying charge_fc: Q = I0 (tau_fall - tau_rise)."""
    return charge_fc * 1e-15 / ((tau_fall - tau_rise) * 1e-9)


def charge_agrees(measured_fc, asked_fc, tolerance=0.01):
    """Whether a charge in fC lies within a share tolerance of the positive charge asked for.

    The bound is relative only. A missing, non-numeric or non-finite value never agrees."""
    numbers = (measured_fc, asked_fc, tolerance)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in numbers):
        return False
    if asked_fc <= 0 or tolerance < 0:
        return False
    return abs(measured_fc - asked_fc) <= tolerance * asked_fc


@dataclass(frozen=True)
class Strike:
    node: str
    sense: str       # "down" out of a node at 1, "up" into a node at 0
    charge_fc: float = CHARGE


@dataclass(frozen=True)
class Run:
    cell: str
    kind: str        # storage, edge, clock, reset, gating
    stored: int
    clock: int       # CLK level at the strike
    data: int        # D level at the strike
    strikes: tuple
    fall_after: float = None   # ns from the strike to the CLK fall of an edge run
    rise_after: float = None   # ns from the strike to the CLK rise of a gating run

    @property
    def label(self):
        nodes = "+".join(f"{strike.node}{'v' if strike.sense == 'down' else '^'}" for strike in self.strikes)
        timing = "" if self.fall_after is None else f", CLK falls {self.fall_after * 1000:.0f} ps later"
        if self.rise_after is not None:
            timing += f", CLK rises {self.rise_after * 1000:.0f} ps later"
        return f"{self.cell} {nodes}, Q={self.stored}, CLK={self.clock}, D={self.data}{timing}"

    @property
    def expected(self):
        """Q at the end of a run that nothing upset. A gating run ends with a rising edge, which takes D."""
        return self.data if self.kind == "gating" else self.stored

    @property
    def watch_from(self):
        """ns from which Q is held to the expected value."""
        return STRIKE + self.rise_after if self.kind == "gating" else STRIKE


@dataclass
class Cell:
    name: str
    netlist: Path
    latches: list
    clocks: list
    resets: dict = field(default_factory=dict)   # internal net of RESET_B: level while RESET_B is high
    gating: tuple = ()                           # reset nets that gate the data path
    storage: list = field(init=False)

    def __post_init__(self):
        self.storage = [node for latch in self.latches for node in latch]

    @property
    def ports(self):
        return PORTS[:2] + (RESET_PIN,) + PORTS[2:] if self.resets else PORTS

    @property
    def settling(self):
        """Nodes that must stand at a rail by the end of a run."""
        return self.storage + list(self.resets)


# ----------------------------------------------------------------------------
# Cells and netlists
# ----------------------------------------------------------------------------

def sensitive_table(cell, root=ROOT):
    path = Path(root) / "cells" / cell / "cell.toml"
    try:
        return path, tomllib.loads(path.read_text()).get("sensitive", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RhbdError(f"{cell}: recipe {path} cannot be read ({error})") from None


def recipe_nodes(cell, root=ROOT):
    path, table = sensitive_table(cell, root)
    latches, clocks = table.get("latches", []), table.get("clocks", [])
    if len(latches) != 2 or any(len(latch) != 4 for latch in latches) or not clocks:
        raise RhbdError(f"{cell}: recipe {path} must name two DICE latches of four nodes and the clock nodes")
    unknown = [node for node in clocks if node not in CLOCK_PHASES]
    if unknown:
        raise RhbdError(f"{cell}: recipe {path} names clock node {unknown[0]}, whose level the screen does not "
                        f"know (known: {', '.join(CLOCK_PHASES)})")
    return latches, clocks


def recipe_resets(cell, root=ROOT):
    """The internal nets of RESET_B that the recipe names, in lower case; none for a flop without reset."""
    path, table = sensitive_table(cell, root)
    resets = table.get("resets", [])
    if not isinstance(resets, list) or not all(isinstance(net, str) and net for net in resets) \
            or len({net.lower() for net in resets}) != len(resets):
        raise RhbdError(f"{cell}: recipe {path} must give resets as a list of distinct net names")
    resets = [net.lower() for net in resets]
    taken = {node.lower() for latch in table.get("latches", []) for node in latch} | \
        {node.lower() for node in table.get("clocks", [])}
    clash = [net for net in resets if net in taken]
    if clash:
        raise RhbdError(f"{cell}: recipe {path} names {clash[0]} both as a reset net and as a storage or clock node")
    return resets


def levels(latch, stored):
    """{node: level} of a latch holding the value that gives Q = stored.

    Q is driven by an inverter from the second slave node, so sn2 holds !Q, sn4 the same and
    sn1 and sn3 the other value. The master holds the same pattern once the slave has taken it.
    The nodes of a latch alternate, so a two-node latch takes the same rule."""
    return {node: stored if index % 2 == 0 else 1 - stored for index, node in enumerate(latch)}


def inline(text, cell, where, ports=PORTS):
    """The netlist with the subcircuit of cell opened at the top level, so every node is reachable."""
    out, inside, found = [], False, False
    for line in spice.joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            found_ports = [word.lower() for word in words[2:] if "=" not in word]
            if sorted(found_ports) != sorted(ports):
                raise RhbdError(f"{where}: {cell} has ports {' '.join(words[2:])}, not {' '.join(ports).upper()}")
            inside = found = True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        out.append(line)
    if not found or inside:
        raise RhbdError(f"{where}: the netlist holds no complete .subckt {cell}")
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Reset nets
# ----------------------------------------------------------------------------

def instances(text, cell, where):
    """(ports, [(name, model, nets)]) of the X and M lines of .subckt cell, in lower case. The nets
    of a transistor are drain, gate, source and bulk."""
    ports, found, inside = None, [], False
    for line in spice.joined(text):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xm":
            plain = [word for word in words if "=" not in word]
            found.append((plain[0], plain[-1], tuple(plain[1:-1])))
    if ports is None:
        raise RhbdError(f"{where}: the netlist holds no .subckt {cell}")
    return ports, found


def reset_levels(text, cell, nets, storage, where):
    """({net: level while RESET_B is high}, nets that gate the data path) of the listed reset nets.

    A reset net must be fed from RESET_B through a chain of plain inverters, each an NMOS to VSS
    and a PMOS to VDD on one gate and nothing else on the output; any other net is refused,
    because its level cannot be known from the structure. A reset net gates the data path
    when it drives the gate of a device whose channel reaches a net that is neither storage,
    reset nor supply (the data gating buffer's net, rb_d)."""
    ports, found = instances(text, cell, where)
    if RESET_PIN not in ports:
        raise RhbdError(f"{where}: {cell} has no {RESET_PIN.upper()} pin, but its recipe names reset nets")
    transistors = [(name, MOS[model], nets) for name, model, nets in found if model in MOS and len(nets) == 4]
    others = [nets for name, model, nets in found if model not in MOS or len(nets) != 4]

    def inverter_input(net):
        touching = [(kind, nets) for _, kind, nets in transistors if net in (nets[0], nets[2])]
        gates = {nets[1] for _, nets in touching}
        pulls = all({nets[0], nets[2]} == {net, SUPPLY[kind]} for kind, nets in touching)
        if {kind for kind, _ in touching} != {"nmos", "pmos"} or len(gates) != 1 or not pulls \
                or any(net in nets for nets in others):
            return None
        return gates.pop()

    found_levels = {}
    for net in nets:
        if net in ports:
            raise RhbdError(f"{where}: reset net {net} is a pin of {cell}, not an internal net")
        stages, current = 0, net
        while current != RESET_PIN:
            current = inverter_input(current)
            stages += 1
            if current is None or stages > len(transistors):
                raise RhbdError(f"{where}: reset net {net} is not fed from {RESET_PIN.upper()} through inverters, "
                                f"so the screen does not know its level")
        found_levels[net] = 1 - stages % 2

    inside = set(storage) | set(nets) | {"vdd", "vss"}
    gating = tuple(net for net in nets
                   if any(gate_nets[1] == net and {gate_nets[0], gate_nets[2]} - inside
                          for _, _, gate_nets in transistors))
    return found_levels, gating


def flop(name, netlist, root=ROOT):
    """The screen's view of a DICE flip-flop, with the levels of its reset nets read from netlist."""
    latches, clocks = recipe_nodes(name, root)
    resets = recipe_resets(name, root)
    if not resets:
        return Cell(name, Path(netlist), latches, clocks)
    where = f"{name} screen"
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise RhbdError(f"{where}: netlist {netlist} not found") from None
    storage = [node for latch in latches for node in latch]
    found, gating = reset_levels(text, name, resets, storage, where)
    return Cell(name, Path(netlist), latches, clocks, found, gating)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def screen_runs(cell):
    runs = []
    for stored in (0, 1):
        for clock in (0, 1):
            for latch in cell.latches:
                held = levels(latch, stored)
                for node in latch:
                    sense = "down" if held[node] else "up"
                    runs.append(Run(cell.name, "storage", stored, clock, stored, (Strike(node, sense),)))
            for node in cell.clocks:
                # A clock strike can only show with D opposite the stored value
                high = clock if CLOCK_PHASES[node] else 1 - clock
                runs.append(Run(cell.name, "clock", stored, clock, 1 - stored,
                                (Strike(node, "down" if high else "up"),)))
        held = levels(cell.latches[0], stored)
        for node in cell.latches[0]:
            for after in BEFORE_FALL:
                runs.append(Run(cell.name, "edge", stored, 1, stored,
                                (Strike(node, "down" if held[node] else "up"),), after))

    # Reset strikes go last, so the runs that a flop without reset shares keep their order
    for stored in (0, 1):
        for clock in (0, 1):
            for net, level in cell.resets.items():
                runs.append(Run(cell.name, "reset", stored, clock, stored, (Strike(net, "down" if level else "up"),)))
    for stored in (0, 1):
        for net in cell.gating:
            for before in BEFORE_RISE:
                strike = Strike(net, "down" if cell.resets[net] else "up")
                runs.append(Run(cell.name, "gating", stored, 0, 1 - stored, (strike,), rise_after=before))
    return runs


def stimulus(run, vdd):
    """(clock points, data points) in s."""
    def ns(value):
        return value * 1e-9
    clock = [(0, 0), (ns(CLOCK_RISE), 0), (ns(CLOCK_RISE + EDGE), vdd)]
    if run.kind == "edge":
        fall = STRIKE + run.fall_after
        clock += [(ns(fall), vdd), (ns(fall + EDGE), 0)]
    elif run.clock == 0:
        clock += [(ns(CLOCK_FALL), vdd), (ns(CLOCK_FALL + EDGE), 0)]
    if run.kind == "gating":
        rise = STRIKE + run.rise_after
        clock += [(ns(rise), 0), (ns(rise + EDGE), vdd)]
    data = [(0, vdd * run.stored), (ns(DATA_FLIP), vdd * run.stored), (ns(DATA_FLIP + EDGE), vdd * run.data)]
    return clock, data


def _pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def exp_shape(peak, start_ns=STRIKE):
    """EXP coefficients of a double exponential from start_ns: equal delays, the fall tau last."""
    start = start_ns * 1e-9
    return [0, peak, start, TAU_RISE * 1e-9, start, TAU_FALL * 1e-9]


def strike_source(name, node, sense, charge_fc, start_ns=STRIKE):
    """A current source that draws charge_fc out of node (down) or drives it into node (up)."""
    ends = f"{node} 0" if sense == "down" else f"0 {node}"
    shape = " ".join(f"{value:.9g}" for value in exp_shape(amplitude(charge_fc), start_ns))
    return f"i{name} {ends} exp({shape})"


def fine_steps(start_ns=STRIKE):
    """Lines of a source whose corners hold the time step to FINE_STEP over FINE_SPAN after start_ns."""
    start = start_ns * 1e-9
    ticks = [(start + index * FINE_STEP * 1e-9, 0) for index in range(int(round(FINE_SPAN / FINE_STEP)) + 1)]
    points = " ".join(f"{value:.9g}" for point in [(0, 0)] + ticks for value in point)
    return [f"vtick tick 0 pwl({points})", "rtick tick 0 1meg"]


def deck(cell, runs, header, body, vdd, folder):
    """One ngspice deck that runs every run of one cell, each writing its own waveform file."""
    nodes = sorted({strike.node for run in runs for strike in run.strikes})
    lines = [f"* strikes on {cell.name}, written by rhbd.seu", *header, body,
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vclk clk 0 0", "vd d 0 0", f"cload q 0 {LOAD_FF}f"]
    if RESET_PIN in cell.ports:
        lines.append(f"v{RESET_PIN} {RESET_PIN} 0 {vdd:g}")
    for node in nodes:
        lines += [f"idown_{node} {node} 0 0", f"iup_{node} 0 {node} 0"]
    lines += fine_steps() + [".option klu method=gear reltol=1e-3", ".control"]
    saved = " ".join(f"v({node})" for node in ["q", "clk", *cell.settling])
    stop = (STRIKE + WINDOW) * 1e-9
    for index, run in enumerate(runs):
        clock, data = stimulus(run, vdd)
        lines += [f"echo run {index}", f"alter @vclk[pwl] = {_pwl(clock)}", f"alter @vd[pwl] = {_pwl(data)}"]
        for node in nodes:
            for sense in ("down", "up"):
                chosen = [strike for strike in run.strikes if strike.node == node and strike.sense == sense]
                shape = exp_shape(sum(amplitude(strike.charge_fc) for strike in chosen))
                lines.append(f"alter @i{sense}_{node}[exp] = [ {' '.join(f'{value:.9g}' for value in shape)} ]")
        lines += [f"tran 1p {stop:.9g} 0 {COARSE * 1e-9:.6g}",
                  f"wrdata {folder / f'run{index}.txt'} {saved}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waveforms(path, names, where):
    """{name: (times, values)} from a wrdata file holding a time and a value column per name."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise RhbdError(f"{where}: waveform file {path} not found") from None
    if not rows:
        raise RhbdError(f"{where}: waveform file {path} is empty")
    try:
        numbers = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise RhbdError(f"{where}: waveform file {path} holds a value that is not a number") from None
    if any(len(row) != 2 * len(names) for row in numbers) or \
            not all(math.isfinite(value) for row in numbers for value in row):
        raise RhbdError(f"{where}: waveform file {path} is garbled")
    times = [row[0] for row in numbers]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise RhbdError(f"{where}: waveform file {path} runs back in time")
    return {name: (times, [row[2 * index + 1] for row in numbers]) for index, name in enumerate(names)}


def judge(run, waves, vdd, storage, where):
    """(upset, settle time in ns after the strike, Q transient width in ns). Upset means that Q
    ends away from the value the run expects, which for a gating run is a missed capture."""
    band = LEVEL * vdd
    start = STRIKE * 1e-9
    settle = start
    for node in storage:
        times, values = waves[node]
        outside = [index for index, value in enumerate(values) if band < value < vdd - band]
        if outside and outside[-1] == len(values) - 1:
            raise RhbdError(f"{where}: node {node} stands at {values[-1]:.3f} V at the end of the run, not settled")
        if outside:
            settle = max(settle, times[outside[-1] + 1])
    times, values = waves["q"]
    end = values[-1]
    if abs(end - vdd * run.expected) <= band:
        upset = False
    elif abs(end - vdd * (1 - run.expected)) <= band:
        upset = True
    else:
        raise RhbdError(f"{where}: Q stands at {end:.3f} V at the end of the run")

    # Time Q spends on the wrong side of half the supply after the strike, with the
    # crossings interpolated between time points. A gating run is watched from its
    # rising edge, so its figure holds the clock-to-Q delay.
    half = vdd / 2
    def bad(volts):
        return (volts - half) * (1 if run.expected else -1)
    watched = run.watch_from * 1e-9
    wrong = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= watched:
            continue
        b0, b1 = bad(values[index - 1]), bad(values[index])
        if b0 < 0 and b1 < 0:
            wrong += t1 - max(t0, watched)
        elif b0 < 0 or b1 < 0:
            crossing = t0 + (t1 - t0) * b0 / (b0 - b1)
            low, high = (t0, crossing) if b0 < 0 else (crossing, t1)
            wrong += max(0.0, high - max(low, watched))
    return upset, (settle - start) * 1e9, wrong * 1e9


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def gate_strike(netlist, cell, ports, inputs, output, sense, charge_fc, header, vdd, folder):
    """(crossed, volts) of a gate's output struck once: whether it crossed half the supply, and
    the level it reached farthest from where it stood."""
    where = f"{cell} output {output}"
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise RhbdError(f"{where}: netlist {netlist} not found") from None
    body = inline(text, cell, where, [port.lower() for port in ports])
    stop = (STRIKE + 3.0) * 1e-9
    lines = [f"* strike on {cell}, written by rhbd.seu", *header, body, f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             *(f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}" for pin, level in inputs.items()),
             f"cload {output.lower()} 0 {LOAD_FF}f", strike_source("strike", output.lower(), sense, charge_fc),
             *fine_steps(), ".option klu method=gear reltol=1e-3", ".control",
             f"tran 1p {stop:.9g} 0 {COARSE * 1e-9:.6g}",
             f"meas tran v_start find v({output.lower()}) at={STRIKE * 1e-9:.9g}",
             f"meas tran v_low min v({output.lower()}) from={STRIKE * 1e-9:.9g} to={stop:.9g}",
             f"meas tran v_high max v({output.lower()}) from={STRIKE * 1e-9:.9g} to={stop:.9g}",
             "print v_start v_low v_high", "quit", ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", folder, "gate", where)
    found = spice.values(text)
    missing = [name for name in ("v_start", "v_low", "v_high") if name not in found]
    if missing or not all(math.isfinite(found[name]) for name in ("v_start", "v_low", "v_high")):
        raise RhbdError(f"{where}: no value printed for {', '.join(missing) or 'a level'}")
    farthest = found["v_low"] if found["v_start"] > vdd / 2 else found["v_high"]
    return (farthest < vdd / 2) == (found["v_start"] > vdd / 2), farthest


# ----------------------------------------------------------------------------
# Screen
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    run: Run
    upset: bool
    settle_ns: float
    width_ns: float


def run_cell(cell, runs, header, vdd, folder):
    folder = Path(folder) / cell.name
    where = f"{cell.name} screen"
    try:
        text = cell.netlist.read_text()
    except OSError:
        raise RhbdError(f"{where}: netlist {cell.netlist} not found") from None
    body = inline(text, cell.name, where, cell.ports)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("run*.txt"):
        old.unlink()
    spice.run(deck(cell, runs, header, body, vdd, folder.resolve()), folder, "screen", where)
    names = ["q", "clk", *cell.settling]
    results = []
    for index, run in enumerate(runs):
        waves = read_waveforms(folder / f"run{index}.txt", names, run.label)
        results.append(Result(run, *judge(run, waves, vdd, cell.settling, run.label)))
    return results


COUNTED = ("storage", "edge", "reset")


def count_upsets(results):
    """Storage nodes and reset nets upset by a storage, edge or reset strike, each (cell, node) once."""
    return len({(result.run.cell, strike.node) for result in results if result.upset
                and result.run.kind in COUNTED for strike in result.run.strikes})


def missed_captures(results):
    """(missed, struck) of the gating strikes before the rising edge, which are not counted."""
    gating = [result for result in results if result.run.kind == "gating"]
    return sum(result.upset for result in gating), len(gating)


def worst_width(results):
    counted = [result for result in results if result.run.kind in COUNTED]
    if not counted:
        raise RhbdError("no storage strike was run")
    return max(counted, key=lambda result: (result.width_ns, result.run.label))


def write_csv(results, path, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "cell", "kind", "node", "sense", "stored", "clock", "data", "fall_after_ns",
                         "rise_after_ns", "charge_fc", "upset", "settle_ns", "q_wrong_ns"])
        for result in results:
            run = result.run
            for strike in run.strikes:
                writer.writerow([corner, run.cell, run.kind, strike.node, strike.sense, run.stored, run.clock,
                                 run.data, "" if run.fall_after is None else run.fall_after,
                                 "" if run.rise_after is None else run.rise_after, strike.charge_fc,
                                 int(result.upset), f"{result.settle_ns:.3f}", f"{result.width_ns:.3f}"])
    return path


def arguments():
    parser = argparse.ArgumentParser(prog="python -m rhbd.seu", description="1000 fC screen of the DICE flip-flops")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--netlist", action="append", default=[], metavar="PATH",
                        help="netlist of each cell, in order; the first cell's may be left out, and is then "
                             "$SIGNOFF_NETLIST under signoff, else build/extracted/CELL.spice")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="a corner of the locked limits file, outside signoff; may be given again (default: tt)")
    parser.add_argument("--folder", metavar="DIR", help="run folders (default: $SIGNOFF_DIR, else build/seu/CORNER)")
    parser.add_argument("--tables", metavar="DIR", default=str(ROOT / "build" / "study"),
                        help="folder of the screen tables (default: build/study)")
    return parser


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = arguments()
    args = parser.parse_args(argv)
    try:
        if environment.get("SIGNOFF_HEADER"):
            chosen = [spice.corner_from(environment, None)]
        else:
            chosen = [spice.corner_from(environment, name) for name in dict.fromkeys(args.corner or ["tt"])]
        netlists = [Path(path) for path in args.netlist]
        if environment.get("SIGNOFF_NETLIST"):
            netlists.insert(0, Path(environment["SIGNOFF_NETLIST"]))
        elif len(netlists) < len(args.cells):
            netlists.insert(0, ROOT / "build" / "extracted" / f"{args.cells[0]}.spice")
        if len(netlists) != len(args.cells):
            raise RhbdError(f"{len(args.cells)} cells but {len(netlists)} netlists")
        cells = [flop(name, path) for name, path in zip(args.cells, netlists)]
        tasks = [(cell, corner, header) for corner, header in chosen for cell in cells]
        workers = max(1, min(len(tasks), len(os.sched_getaffinity(0))))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = []
            for cell, corner, header in tasks:
                folder = Path(args.folder or environment.get("SIGNOFF_DIR") or ROOT / "build" / "seu") / corner.name
                futures.append(pool.submit(run_cell, cell, screen_runs(cell), header, corner.vdd, folder))
            found = [future.result() for future in futures]
        by_corner = {}
        for (cell, corner, _), results in zip(tasks, found):
            by_corner.setdefault(corner.name, []).extend(results)
        tables = [write_csv(results, Path(args.tables) / f"screen_{name}.csv", name)
                  for name, results in by_corner.items()]
    except RhbdError as error:
        print(f"rhbd.seu: {error}", file=sys.stderr)
        return 1

    # Lines other than the figures carry no equals sign, because signoff reads every such line
    for name, results in by_corner.items():
        for result in results:
            if result.run.kind == "gating":
                verdict = "missed the capture" if result.upset else "captured"
            else:
                verdict = "UPSET" if result.upset else "held"
            print(f"# {name} {result.run.label}: {verdict}, settled {result.settle_ns:.2f} ns, "
                  f"Q wrong {result.width_ns:.3f} ns")
        missed, gating = missed_captures(results)
        if gating:
            print(f"# {name}: {missed} of {gating} strikes on the data gating before the rising edge missed "
                  f"the capture, not counted")
    print(f"# tables: {', '.join(str(table) for table in tables)}")
    if len(by_corner) == 1:
        (results,) = by_corner.values()
        worst = worst_width(results)
        print(f"# widest Q transient: {worst.run.label}")
        print(f"dice_single_upsets = {count_upsets(results)}")
        print(f"q_transient_ns = {worst.width_ns:.4f}")
    else:
        for name, results in by_corner.items():
            print(f"# {name}: {count_upsets(results)} storage nodes upset, widest Q transient "
                  f"{worst_width(results).width_ns:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
