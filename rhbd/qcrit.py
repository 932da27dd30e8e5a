# ----------------------------------------------------------------------------
# qcrit.py  critical charge by bisection on extracted netlists
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rhbd import ROOT, RhbdError
from rhbd import seu
from rhbd.characterise import function as logic
from rhbd.characterise import spice

# ----------------------------------------------------------------------------
# Search settings, in fC
# ----------------------------------------------------------------------------

LOW_FC  = 0.1
HIGH_FC = 1000.0
STEPS   = 10
SWEEP   = (0.875, 0.925, 0.975, 1.025, 1.075, 1.125)   # shares of a bisected value
GATE_WINDOW = 3.0    # ns from the strike to the end of a gate run
FIELDS = ("corner", "cell", "kind", "nodes", "senses", "stored", "clock", "data", "inputs", "qcrit_fc",
          "lower_fc", "runs", "q_wrong_ns", "settle_ns", "held_q_wrong_ns")
KINDS = ("node", "pair", "neighbour", "gate")
DIGEST = "# digest"

# The kit flip-flop's own net names, as signoff extract keeps them from the kit's
# schematic. Q follows net5 through two inverters, net4 reaches net5 through the
# slave's transmission gate and net6 and net2 are the inverted nets of each loop.
KIT_FLOPS = {
    "sg13g2_dfrbp_1": {
        "ports":   ["q", "q_n", "clk", "d", "reset_b", "vdd", "vss"],
        "latches": [["net4", "net6"], ["net5", "net2"]],
        "clocks":  {"clkneg": 0, "clkpos": 1},
        "fixed":   {"reset_b": 1},
    },
}
DICE_PORTS = ["d", "clk", "q", "vdd", "vss"]


@dataclass(frozen=True)
class Flop:
    name: str
    netlist: Path
    ports: tuple
    latches: tuple
    clocks: dict
    fixed: dict = field(default_factory=dict)

    @property
    def storage(self):
        return [node for latch in self.latches for node in latch]


@dataclass(frozen=True)
class Gate:
    name: str
    netlist: Path
    ports: tuple
    output: str
    inputs: dict          # pin: level
    level: int            # output level before the strike
    load: str             # X1 inverter on the output
    load_netlist: Path
    load_ports: tuple


@dataclass(frozen=True)
class Search:
    target: object
    kind: str                         # node, pair, neighbour, gate
    strikes: tuple                    # seu.Strike with a placeholder charge
    stored: int = 0
    clock: int = 0
    data: int = 0

    @property
    def label(self):
        nodes = "+".join(f"{strike.node}{'v' if strike.sense == 'down' else '^'}" for strike in self.strikes)
        if self.kind == "gate":
            inputs = " ".join(f"{pin}={level}" for pin, level in self.target.inputs.items())
            return f"{self.target.name} {nodes}, {inputs or 'no input'}"
        return f"{self.target.name} {nodes}, Q={self.stored}, CLK={self.clock}, D={self.data}"


@dataclass(frozen=True)
class Step:
    charge_fc: float
    upset: bool
    settle_ns: float
    width_ns: float


@dataclass(frozen=True)
class Outcome:
    search: Search
    qcrit_fc: float       # least charge seen to upset; None above HIGH_FC
    lower_fc: float       # greatest charge seen to hold; None above HIGH_FC
    runs: int
    width_ns: float       # Q or output transient at qcrit_fc
    settle_ns: float
    held_width_ns: float = 0.0    # Q or output transient at the greatest charge that held

    @property
    def above(self):
        return self.qcrit_fc is None


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def bisect(decide, low=LOW_FC, high=HIGH_FC, steps=STEPS, where="search"):
    """(qcrit, lower, runs, step at qcrit, step at lower) of a monotonic upset, in log space
    between low and high.

    Both ends are run first. A case that holds at high is above the range, and its step at high is
    the one that held; one that upsets at low fails, because the condition itself upsets without a
    strike."""
    top = decide(high)
    if not top.upset:
        return None, None, 1, top, top
    bottom = decide(low)
    if bottom.upset:
        raise RhbdError(f"{where}: upset at {low:g} fC already")
    runs = 2
    for _ in range(steps):
        middle = math.sqrt(low * high)
        step = decide(middle)
        runs += 1
        if step.upset:
            high, top = middle, step
        else:
            low, bottom = middle, step
    return high, low, runs, top, bottom


def least(outcomes):
    """The outcome of least critical charge; one above the range counts as infinite."""
    if not outcomes:
        raise RhbdError("no search to pick the least from")
    return min(outcomes, key=lambda outcome: (math.inf if outcome.above else outcome.qcrit_fc,
                                              outcome.search.label))


def sweep_verdict(value_fc, lower_fc, steps, where):
    """The sweep around a bisected value must hold below the lower bracket and upset at and above it."""
    below = [step for step in steps if step.charge_fc < lower_fc]
    above = [step for step in steps if step.charge_fc >= value_fc]
    if not below or not above:
        raise RhbdError(f"{where}: the sweep does not straddle {value_fc:.3f} fC")
    nearest_below = max(below, key=lambda step: step.charge_fc)
    nearest_above = min(above, key=lambda step: step.charge_fc)
    if nearest_below.upset or not nearest_above.upset:
        raise RhbdError(f"{where}: the sweep shows {'an upset' if nearest_below.upset else 'no upset'} at "
                        f"{nearest_below.charge_fc:.3f} fC and {'an upset' if nearest_above.upset else 'no upset'} "
                        f"at {nearest_above.charge_fc:.3f} fC, around a bisected {value_fc:.3f} fC")
    return nearest_below.charge_fc, nearest_above.charge_fc


# ----------------------------------------------------------------------------
# ngspice in pipe mode
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process that loads a deck once and takes commands on its standard input."""

    def __init__(self, deck, folder, where):
        self.folder, self.where, self.count = Path(folder), where, 0
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.spiceinit(self.folder)
        (self.folder / "search.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(self.folder))
        if not shutil.which("ngspice", path=environment.get("PATH")):
            raise RhbdError(f"{where}: ngspice is not on PATH")
        self.log = open(self.folder / "search.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "search.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        self.command("echo loaded")

    def command(self, text):
        """Send lines and return what ngspice printed for them; any error raises."""
        self.count += 1
        marker = f"rhbd_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RhbdError(f"{self.where}: ngspice stopped (see {self.folder / 'search.log'})") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise RhbdError(f"{self.where}: ngspice stopped (see {self.folder / 'search.log'})")
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        for line in lines:
            if spice.ERROR.search(line):
                raise RhbdError(f"{self.where}: ngspice error '{line.strip()}' (see {self.folder / 'search.log'})")
        return "".join(lines)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        if self.process.poll() is None:
            self.close()
        elif not self.log.closed:
            self.log.close()


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _shape(charge_fc):
    return "[ " + " ".join(f"{value:.9g}" for value in seu.exp_shape(seu.amplitude(charge_fc))) + " ]"


def _strike_lines(strikes):
    return [f"istrike{index} {strike.node} 0 exp(0 0 1 1 1 1)" if strike.sense == "down" else
            f"istrike{index} 0 {strike.node} exp(0 0 1 1 1 1)" for index, strike in enumerate(strikes)]


def _pwl(points):
    return "pwl(" + " ".join(f"{value:.9g}" for point in points for value in point) + ")"


def _options():
    return [*seu.fine_steps(), ".option klu method=gear reltol=1e-3"]


def flop_deck(search, header, vdd):
    flop = search.target
    try:
        text = Path(flop.netlist).read_text()
    except OSError:
        raise RhbdError(f"{search.label}: netlist {flop.netlist} not found") from None
    body = seu.inline(text, flop.name, search.label, list(flop.ports))
    run = seu.Run(flop.name, "storage", search.stored, search.clock, search.data, search.strikes)
    clock, data = seu.stimulus(run, vdd)
    lines = [f"* critical charge of {search.label}, written by rhbd.qcrit", *header, body,
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"vclk clk 0 {_pwl(clock)}", f"vd d 0 {_pwl(data)}",
             f"cload q 0 {seu.LOAD_FF}f"]
    lines += [f"v{pin} {pin} 0 {vdd * level:g}" for pin, level in flop.fixed.items()]
    lines += _strike_lines(search.strikes) + _options() + [".end"]
    return "\n".join(lines) + "\n", ["q", "clk", *flop.storage]


def gate_deck(search, header, vdd):
    gate = search.target
    for path in (gate.netlist, gate.load_netlist):
        if not Path(path).is_file():
            raise RhbdError(f"{search.label}: netlist {path} not found")
    inputs = [pin for pin in gate.ports if pin in gate.inputs]
    loaded = {"a": gate.output, "y": "loaded", "vdd": "vdd", "vss": "vss"}
    if sorted(gate.load_ports) != sorted(loaded):
        raise RhbdError(f"{search.label}: load {gate.load} has ports {' '.join(gate.load_ports)}, not A Y VDD VSS")
    lines = [f"* critical charge of {search.label}, written by rhbd.qcrit", *header,
             f'.include "{Path(gate.netlist).resolve()}"', f'.include "{Path(gate.load_netlist).resolve()}"',
             f"xdut {' '.join(gate.ports)} {gate.name}",
             f"xload {' '.join(loaded[port] for port in gate.load_ports)} {gate.load}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin} {pin} 0 {vdd * gate.inputs[pin]:g}" for pin in inputs]
    lines += _strike_lines(search.strikes) + _options() + [".end"]
    return "\n".join(lines) + "\n", [gate.output]


def judge_gate(search, waves, vdd, where):
    """(upset, settle, width) of a gate output: upset when it crosses half the supply after the strike."""
    times, values = waves[search.target.output]
    start, band, level = seu.STRIKE * 1e-9, seu.LEVEL * vdd, search.target.level
    before = [value for time, value in zip(times, values) if time <= start]
    if not before or abs(before[-1] - vdd * level) > band:
        raise RhbdError(f"{where}: the output does not stand at {level} before the strike")
    if abs(values[-1] - vdd * level) > band:
        raise RhbdError(f"{where}: the output stands at {values[-1]:.3f} V at the end of the run, not settled")
    outside = [index for index, value in enumerate(values) if abs(value - vdd * level) > band]
    settle = times[outside[-1] + 1] if outside else start
    crossed, width = False, 0.0
    for index in range(1, len(times)):
        if times[index] > start and (values[index] - vdd / 2) * (1 if level else -1) < 0:
            crossed = True
            width += times[index] - max(times[index - 1], start)
    return crossed, max(0.0, settle - start) * 1e9, width * 1e9


def searcher(search, header, vdd, folder):
    """A decide(charge) over one ngspice process, and the session to close after the search."""
    gate = search.kind == "gate"
    text, names = (gate_deck if gate else flop_deck)(search, header, vdd)
    session = Session(text, folder, search.label)
    stop = seu.STRIKE + (GATE_WINDOW if gate else seu.WINDOW)
    storage = None if gate else search.target.storage
    saved = " ".join(f"v({name})" for name in names)

    def decide(charge_fc):
        index = session.count
        alters = "\n".join(f"alter @istrike{number}[exp] = {_shape(charge_fc)}"
                           for number in range(len(search.strikes)))
        session.command(f"{alters}\ntran 1p {stop * 1e-9:.9g} 0 {seu.COARSE * 1e-9:.6g}\n"
                        f"wrdata run{index}.txt {saved}\ndestroy all")
        where = f"{search.label} at {charge_fc:.4g} fC"
        waves = seu.read_waveforms(session.folder / f"run{index}.txt", names, where)
        if gate:
            found = judge_gate(search, waves, vdd, where)
        else:
            run = seu.Run(search.target.name, "storage", search.stored, search.clock, search.data, search.strikes)
            found = seu.judge(run, waves, vdd, storage, where)
        (session.folder / f"run{index}.txt").unlink()
        return Step(charge_fc, *found)

    return decide, session


def run_search(search, header, vdd, folder):
    decide, session = searcher(search, header, vdd, folder)
    with session:
        qcrit, lower, runs, step, held = bisect(decide, where=search.label)
    return Outcome(search, qcrit, lower, runs, step.width_ns, step.settle_ns, held.width_ns)


def run_sweep(outcome, header, vdd, folder):
    """A second simulation of a bisected value: a fixed sweep in 5 % steps around it."""
    if outcome.above:
        raise RhbdError(f"{outcome.search.label}: no bisected value to sweep around")
    decide, session = searcher(outcome.search, header, vdd, folder)
    with session:
        steps = [decide(outcome.qcrit_fc * share) for share in SWEEP]
    return steps, sweep_verdict(outcome.qcrit_fc, outcome.lower_fc, steps, outcome.search.label)


# ----------------------------------------------------------------------------
# Targets and searches
# ----------------------------------------------------------------------------

def dice_flop(name, netlist, root=ROOT):
    latches, clocks = seu.recipe_nodes(name, root)
    return Flop(name, Path(netlist), tuple(DICE_PORTS), tuple(tuple(latch) for latch in latches),
                {node: seu.CLOCK_PHASES[node] for node in clocks})


def kit_flop(name, netlist):
    if name not in KIT_FLOPS:
        raise RhbdError(f"{name}: no storage nodes are known for this kit flip-flop")
    entry = KIT_FLOPS[name]
    return Flop(name, Path(netlist), tuple(entry["ports"]), tuple(tuple(latch) for latch in entry["latches"]),
                dict(entry["clocks"]), dict(entry["fixed"]))


def levels(flop, stored):
    """{node: level} of every storage node of flop while Q = stored."""
    return {node: level for latch in flop.latches for node, level in seu.levels(latch, stored).items()}


def _strike(node, level):
    return seu.Strike(node, "down" if level else "up", 0.0)


def flop_searches(flop, kinds=KINDS):
    searches = []
    for stored in (0, 1):
        held = levels(flop, stored)
        for clock in (0, 1):
            if "node" in kinds:
                for node in flop.storage:
                    searches.append(Search(flop, "node", (_strike(node, held[node]),), stored, clock, stored))
                for node, phase in flop.clocks.items():
                    high = clock if phase else 1 - clock
                    searches.append(Search(flop, "node", (_strike(node, high),), stored, clock, 1 - stored))
            if len(flop.latches[0]) != 4:
                continue
            for latch in flop.latches:
                if "pair" in kinds:
                    for first, second in ((latch[0], latch[2]), (latch[1], latch[3])):
                        searches.append(Search(flop, "pair", (_strike(first, held[first]),
                                                              _strike(second, held[second])), stored, clock, stored))
                if "neighbour" in kinds:
                    for index, node in enumerate(latch):
                        before = latch[index - 1]
                        searches.append(Search(flop, "neighbour", (_strike(node, held[node]),
                                                                   _strike(before, held[before])),
                                               stored, clock, stored))
    return searches


def gate_searches(name, netlist, function, load, load_netlist, ports, load_ports):
    """Every input state of a gate, its output struck against the level it holds."""
    parsed = logic.parse(function, name)
    (output, tree), = parsed.outputs.items()
    searches = []
    for values in _states(parsed.inputs):
        inputs = dict(zip(parsed.inputs, values))
        level = logic.evaluate(tree, inputs)
        gate = Gate(name, Path(netlist), tuple(ports), output.lower(), {pin.lower(): value for pin, value in inputs.items()},
                    level, load, Path(load_netlist), tuple(load_ports))
        searches.append(Search(gate, "gate", (_strike(output.lower(), level),)))
    return searches


def _states(inputs):
    if not inputs:
        return [()]
    return [tuple((number >> shift) & 1 for shift in reversed(range(len(inputs))))
            for number in range(2 ** len(inputs))]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError:
        raise RhbdError(f"netlist {path} not found") from None


def search_key(search):
    """The columns that name a search in a table: cell, kind, nodes, senses, conditions and inputs."""
    inputs = " ".join(f"{pin}={level}" for pin, level in search.target.inputs.items()) if search.kind == "gate" else ""
    return (search.target.name, search.kind, " ".join(strike.node for strike in search.strikes),
            " ".join(strike.sense for strike in search.strikes), search.stored, search.clock, search.data, inputs)


def write_table(outcomes, path, corner, netlists):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# critical charge at {corner}, written by rhbd.qcrit from the netlists below\n")
        for netlist in sorted(set(Path(item) for item in netlists), key=lambda item: item.name):
            handle.write(f"{DIGEST} {netlist.name} {digest(netlist)}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for outcome in outcomes:
            writer.writerow([corner, *outcome_text(outcome), f"{outcome.width_ns:.3f}", f"{outcome.settle_ns:.3f}",
                             f"{outcome.held_width_ns:.3f}"])
    return path


def read_table(path, corner):
    """(digests {file name: sha256}, rows as dicts with numbers) of a critical-charge table."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise RhbdError(f"critical-charge table {path} not found") from None
    lines = text.splitlines()
    digests = {}
    for line in lines:
        if line.startswith(DIGEST):
            words = line.split()
            if len(words) != 4 or not re.fullmatch(r"[0-9a-f]{64}", words[3]):
                raise RhbdError(f"{path}: digest line '{line}' is garbled")
            digests[words[2]] = words[3]
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(body)
    records = list(reader)
    if tuple(reader.fieldnames or ()) != FIELDS or not records or not digests:
        raise RhbdError(f"critical-charge table {path} is empty, lacks digests or has other columns")
    rows = []
    for number, record in enumerate(records, 1):
        try:
            row = dict(record)
            row["qcrit_fc"] = None if record["qcrit_fc"] == "" else float(record["qcrit_fc"])
            row["lower_fc"] = None if record["lower_fc"] == "" else float(record["lower_fc"])
            for key in ("stored", "clock", "data", "runs"):
                row[key] = int(record[key])
            for key in ("q_wrong_ns", "settle_ns", "held_q_wrong_ns"):
                row[key] = float(record[key])
        except (TypeError, ValueError):
            raise RhbdError(f"row {number} of {path} is garbled") from None
        bad = record["corner"] != corner or record["kind"] not in KINDS \
            or (row["qcrit_fc"] is None) != (row["lower_fc"] is None) \
            or (row["qcrit_fc"] is not None and not LOW_FC < row["lower_fc"] < row["qcrit_fc"] <= HIGH_FC) \
            or len(record["nodes"].split()) != len(record["senses"].split()) \
            or any(sense not in ("down", "up") for sense in record["senses"].split())
        if bad:
            raise RhbdError(f"row {number} of {path} is garbled")
        rows.append(row)
    return digests, rows


def check_digests(digests, folder, where):
    """Every netlist a table was made from must be the one just extracted."""
    for name, expected in sorted(digests.items()):
        found = digest(Path(folder) / name)
        if found != expected:
            raise RhbdError(f"{where}: {name} differs from the netlist the table was made from; run make study "
                            f"and commit the tables")
    return len(digests)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

DICE_CELLS = ("rhbd_dffdice_x1", "rhbd_dffdicecom_x1")
KIT_FLOP   = "sg13g2_dfrbp_1"
RHBD_LOAD  = "rhbd_inv_x1"
KIT_LOAD   = "sg13g2_inv_1"


def recipe(cell, root=ROOT):
    path = Path(root) / "cells" / cell / "cell.toml"
    try:
        return tomllib.loads(path.read_text()).get("cell", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RhbdError(f"{cell}: recipe {path} cannot be read ({error})") from None


def library_gates(cells, root=ROOT):
    """[(rhbd gate, kit match, function)] of every combinational cell with an output."""
    found = []
    for cell in cells:
        head = recipe(cell, root)
        if head.get("class", "core") in ("welltap", "fill") or head.get("clocked_on") or not head.get("function"):
            continue
        kit = head.get("kit_match")
        if not isinstance(kit, str) or not kit.startswith("sg13g2_"):
            raise RhbdError(f"{cell}: recipe names no kit match")
        found.append((cell, kit, head["function"]))
    if not found:
        raise RhbdError("no gate in the library")
    return found


def ports_of(netlist, cell):
    return [port.lower() for port in spice.subckt_ports(netlist, cell)]


def targets(cells, extracted, kinds=KINDS, root=ROOT):
    """Every search of the study on the netlists in extracted."""
    extracted = Path(extracted)
    searches = []
    if {"node", "pair", "neighbour"} & set(kinds):
        for cell in DICE_CELLS:
            searches += flop_searches(dice_flop(cell, extracted / f"{cell}.spice", root), kinds)
        if "node" in kinds:
            searches += flop_searches(kit_flop(KIT_FLOP, extracted / f"{KIT_FLOP}.spice"), ("node",))
    if "gate" in kinds:
        for cell, kit, text in library_gates(cells, root):
            for name, load in ((cell, RHBD_LOAD), (kit, KIT_LOAD)):
                netlist, load_netlist = extracted / f"{name}.spice", extracted / f"{load}.spice"
                searches += gate_searches(name, netlist, text, load, load_netlist, ports_of(netlist, name),
                                          ports_of(load_netlist, load))
    return searches


def kit_cells(cells, root=ROOT):
    return list(dict.fromkeys([KIT_FLOP, KIT_LOAD] + [kit for _, kit, _ in library_gates(cells, root)]))


def netlists_of(searches):
    found = set()
    for search in searches:
        found.add(Path(search.target.netlist))
        if search.kind == "gate":
            found.add(Path(search.target.load_netlist))
    return found


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_all(searches, header, vdd, folder):
    """Every search in a pool of one ngspice process per core, in the order given."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    # Longest searches first, so the pool does not end on one flip-flop
    order = sorted(range(len(searches)), key=lambda index: (searches[index].kind == "gate", index))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {index: pool.submit(run_search, searches[index], header, vdd, folder / f"search{index:04d}")
                   for index in order}
        return [futures[index].result() for index in range(len(searches))]


def sweep_picks(rows):
    """The rows checked by a second simulation: the first bisected one of each kind, on
    rhbd_dffdice_x1 for the flip-flop kinds and rhbd_inv_x1 for the gates."""
    picks = []
    for kind in KINDS:
        cell = "rhbd_inv_x1" if kind == "gate" else DICE_CELLS[0]
        chosen = [row for row in rows if row["kind"] == kind and row["cell"] == cell and row["qcrit_fc"] is not None]
        if not chosen:
            raise RhbdError(f"no bisected {kind} value of {cell} to check")
        picks.append(chosen[0])
    return picks


def search_of(row, searches):
    for search in searches:
        if search_key(search) == row_text(row)[:8]:
            return search
    raise RhbdError(f"the table row {row['cell']} {row['kind']} {row['nodes']} matches no search of the study")


def row_text(row):
    """A committed row as the table writes it, for comparing a search run again."""
    return (row["cell"], row["kind"], row["nodes"], row["senses"], row["stored"], row["clock"], row["data"],
            row["inputs"], "" if row["qcrit_fc"] is None else f"{row['qcrit_fc']:.4f}",
            "" if row["lower_fc"] is None else f"{row['lower_fc']:.4f}", row["runs"])


def outcome_text(outcome):
    return (*search_key(outcome.search), "" if outcome.above else f"{outcome.qcrit_fc:.4f}",
            "" if outcome.above else f"{outcome.lower_fc:.4f}", outcome.runs)


def compare_again(rows, outcomes, where):
    """Searches run again must give the committed rows to the digit."""
    committed = {row_text(row)[:8]: row_text(row) for row in rows}
    for outcome in outcomes:
        found = outcome_text(outcome)
        if committed.get(found[:8]) != found:
            shown = committed.get(found[:8])
            raise RhbdError(f"{where}: {outcome.search.label} gives {found[8] or '> 1000'} fC in "
                            f"{found[10]} runs, the table {'nothing' if shown is None else (shown[8] or '> 1000')}")
    return len(outcomes)


def check(cells, extracted, table, corner, header, folder, again=(), sweep=True, root=ROOT):
    """Digests of the committed table against extracted, the searches of the kinds in again run
    anew and compared, and the sweep of one value of each kind."""
    digests, rows = read_table(table, corner.name)
    check_digests(digests, extracted, str(table))
    searches = targets(cells, extracted, root=root)
    expected = {netlist.name for netlist in netlists_of(searches)}
    if set(digests) != expected:
        raise RhbdError(f"{table}: digests are given for {', '.join(sorted(digests))}, "
                        f"not for the study's netlists {', '.join(sorted(expected))}")
    if len(rows) != len(searches):
        raise RhbdError(f"{table}: {len(rows)} rows for the study's {len(searches)} searches")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    rerun = [search for search in searches if search.kind in again]
    if rerun:
        compare_again(rows, run_all(rerun, header, corner.vdd, folder / "again"), str(table))
    if not sweep:
        return len(rerun), []
    jobs = []
    for number, row in enumerate(sweep_picks(rows)):
        search = search_of(row, searches)
        outcome = Outcome(search, row["qcrit_fc"], row["lower_fc"], row["runs"], row["q_wrong_ns"], row["settle_ns"],
                          row["held_q_wrong_ns"])
        jobs.append((row, outcome, folder / f"sweep{number}"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(jobs), workers())) as pool:
        futures = [pool.submit(run_sweep, outcome, header, corner.vdd, path) for _, outcome, path in jobs]
        return len(rerun), [(row, *future.result()) for (row, _, _), future in zip(jobs, futures)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.qcrit",
                                     description="critical charge of the DICE flip-flops, the kit flip-flop and the gates")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="the library's cells; gates are taken from them")
    parser.add_argument("--corner", action="append", metavar="NAME", help="a corner of the locked limits file "
                        "(may be given again; default tt)")
    parser.add_argument("--kind", action="append", choices=KINDS, help="kinds of search (default: all)")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"), metavar="DIR")
    parser.add_argument("--out", default=str(ROOT / "build" / "study"), metavar="DIR",
                        help="folder of the tables (default build/study)")
    parser.add_argument("--kit-cells", action="store_true", help="print the kit cells that the study strikes")
    parser.add_argument("--check", metavar="DIR", help="check the committed tables in DIR instead of searching: "
                        "digests against the netlists, and a sweep around one value of each kind")
    args = parser.parse_args(argv)
    try:
        known = {corner.name: corner for corner in spice.corners()}
        chosen = list(dict.fromkeys(args.corner or ["tt"]))
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise RhbdError(f"corner {unknown[0]} is not in the locked limits file")
        if args.kit_cells:
            print(" ".join(kit_cells(args.cells)))
            return 0
        runs = ROOT / "build" / "study" / "qcrit"
        for name in chosen:
            corner = known[name]
            header = spice.header(corner, f"models at {name}")[1:]
            if args.check:
                table = Path(args.check) / f"qcrit_{name}.csv"
                count, sweeps = check(args.cells, args.extracted, table, corner, header, runs / f"check_{name}",
                                      again=("gate",))
                print(f"rhbd.qcrit: {name}: {count} gate searches run again give the rows of {table}")
                for row, steps, (below, above) in sweeps:
                    shown = ", ".join(f"{step.charge_fc:.3f} {'upset' if step.upset else 'held'}" for step in steps)
                    print(f"rhbd.qcrit: {name} {row['kind']} {row['cell']} {row['nodes']} Q={row['stored']} "
                          f"CLK={row['clock']} {row['inputs']}: bisected {row['qcrit_fc']:.3f} fC, sweep {shown}; "
                          f"upset between {below:.3f} and {above:.3f} fC")
                print(f"rhbd.qcrit: {table} was made from the netlists just extracted")
                continue
            searches = targets(args.cells, args.extracted, tuple(args.kind or KINDS))
            outcomes = run_all(searches, header, corner.vdd, runs / name)
            path = write_table(outcomes, Path(args.out) / f"qcrit_{name}.csv", name, netlists_of(searches))
            print(f"rhbd.qcrit: {name}: {len(outcomes)} searches, {sum(item.runs for item in outcomes)} runs, {path}")
    except RhbdError as error:
        print(f"rhbd.qcrit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
