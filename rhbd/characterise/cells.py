# ----------------------------------------------------------------------------
# cells.py  characterisation runs and records of whole cells
# ----------------------------------------------------------------------------
import concurrent.futures
import itertools
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from rhbd import ROOT, RhbdError, rules
from rhbd.characterise import function as boolean, pins, sequential, spice, tables
from rhbd.characterise.spice import node
from rhbd.characterise.tables import Grid, Settings, Table

GENERATOR = "rhbd.characterise"
OUTPUT_LEVEL = 0.1   # share of vdd from the rail that a static output may stand
ARC_TABLES   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy_pj", "fall_energy_pj")


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    function: str
    clocked_on: str = None
    next_state: str = None
    clear: str = None    # e.g. "!RESET_B"
    output: str = None   # the output characterised where the netlist has several; the rest are loaded only
    passive: bool = False  # no output, so input capacitance and leakage only

    @property
    def sequential(self):
        return self.clocked_on is not None or self.next_state is not None


@dataclass(frozen=True)
class Leakage:
    cell: str
    corner: object
    netlist: str
    ports: tuple
    function: object

    def where(self):
        return f"{self.cell} at {self.corner.name}, leakage"


@dataclass
class Plan:
    cell: Cell
    corner: object
    function: object
    arcs: list
    tables: list
    leakage: Leakage
    folder: Path
    grid: Grid
    swings: list = None


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def project_cell(name, build, source=None):
    """A cell of the library, with its function from its recipe and the extracted netlist."""
    path = Path(source or ROOT / "cells") / name / "cell.toml"
    recipe = rules._read_toml(path, f"{name}: recipe")
    table = recipe.get("cell", {})
    text = table.get("function")
    if not isinstance(text, str):
        raise RhbdError(f"{name}: recipe {path} has no [cell] function")
    netlist = Path(build) / "extracted" / f"{name}.spice"
    if table.get("class") == "antenna":
        if text.strip():
            raise RhbdError(f"{name}: recipe {path} gives the antenna cell a function")
        return Cell(name, netlist, text, passive=True)
    if "clocked_on" in table or "next_state" in table:
        pins = [table.get(key) for key in ("clocked_on", "next_state")]
        if not all(isinstance(pin, str) and pin for pin in pins):
            raise RhbdError(f"{name}: recipe {path} needs both clocked_on and next_state as pin names")
        if text.strip():
            raise RhbdError(f"{name}: recipe {path} gives a function beside clocked_on and next_state")
        clear = table.get("clear")
        if clear is not None:
            pin, _ = sequential.clear_pin(clear, f"{name}: recipe {path}")
            schematic = path.parent / f"{name}.spice"
            if pin not in spice.subckt_ports(schematic, name, f"{name}: schematic"):
                raise RhbdError(f"{name}: recipe {path} gives clear '{clear}', and {pin} is no port of {schematic}")
        return Cell(name, netlist, text, *pins, clear)
    if "clear" in table:
        raise RhbdError(f"{name}: recipe {path} gives clear without clocked_on and next_state")
    return Cell(name, netlist, text)


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def plan(cell, corner, build, grid=Grid(), settings=Settings()):
    where = f"{cell.name} at {corner.name}"
    ports = spice.subckt_ports(cell.netlist, cell.name, where)
    supplies = [port for port in ports if port.upper() in spice.SUPPLIES]
    missing = [supply for supply in spice.SUPPLIES if supply not in (port.upper() for port in ports)]
    if missing:
        raise RhbdError(f"{where}: netlist {cell.netlist} has no port {missing[0]}")
    signals = [port for port in ports if port not in supplies]
    if cell.passive:
        return _passive_plan(cell, corner, build, grid, ports, signals)

    function = boolean.parse(cell.function, f"{where}: function", order=signals)
    named = function.inputs + list(function.outputs)
    for port in signals:
        if port not in named:
            raise RhbdError(f"{where}: port {port} of {cell.netlist} is not named in function '{cell.function}'")
    for pin in named:
        if pin not in signals:
            raise RhbdError(f"{where}: pin {pin} of function '{cell.function}' is no port of {cell.netlist}")

    netlist = str(Path(cell.netlist).resolve())
    arcs = function.arcs()
    jobs = [Table(cell.name, corner, netlist, tuple(ports), tuple(function.inputs), tuple(function.outputs),
                  arc, state, rises, grid, settings)
            for arc in arcs for state in range(len(arc.side_states)) for rises in (True, False)]
    leakage = Leakage(cell.name, corner, netlist, tuple(ports), function)
    folder = Path(build) / "char" / corner.name / "runs" / cell.name
    return Plan(cell, corner, function, arcs, jobs, leakage, folder, grid)


def _passive_plan(cell, corner, build, grid, ports, signals):
    if not signals:
        raise RhbdError(f"{cell.name} at {corner.name}: netlist {cell.netlist} has no signal port")
    netlist = str(Path(cell.netlist).resolve())
    function = boolean.Function("", {}, list(signals))
    swings = [pins.Swing(cell.name, corner, netlist, tuple(ports), tuple(signals), pin) for pin in signals]
    leakage = Leakage(cell.name, corner, netlist, tuple(ports), function)
    folder = Path(build) / "char" / corner.name / "runs" / cell.name
    return Plan(cell, corner, function, [], [], leakage, folder, grid, swings)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def leakage_deck(job):
    corner, vdd, inputs = job.corner, job.corner.vdd, job.function.inputs
    lines = spice.header(corner, f"leakage of {job.cell} at {corner.name}, written by rhbd.characterise")
    lines += spice.instance(job.cell, job.netlist, job.ports, corner)
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in inputs]
    lines += [".option klu abstol=1e-15 gmin=1e-15", ".control"]
    for index, state in enumerate(states(inputs)):
        lines += [f"alter v{node(pin)} dc = {vdd * level:g}" for pin, level in state.items()]
        lines += ["op", f"let s{index}_idd = i(vvdd)", f"print s{index}_idd"]
        for pin in inputs:
            lines += [f"let s{index}_i_{node(pin)} = i(v{node(pin)})", f"print s{index}_i_{node(pin)}"]
        for pin in job.function.outputs:
            lines += [f"let s{index}_v_{node(pin)} = v({node(pin)})", f"print s{index}_v_{node(pin)}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_results(job, text, log=None):
    vdd, found = job.corner.vdd, spice.values(text)
    listed = []
    for index, state in enumerate(states(job.function.inputs)):
        condition = boolean.when(state)
        where = f"{job.where()} in state {condition or 'of no input'}"
        current = found.get(f"s{index}_idd")
        if current is None or not math.isfinite(current):
            raise RhbdError(f"{where}: no supply current printed" + (f" (see {log})" if log else ""))
        for pin in job.function.outputs:
            volts = found.get(f"s{index}_v_{node(pin)}")
            level = job.function.value(pin, state)
            if volts is None or not math.isfinite(volts):
                raise RhbdError(f"{where}: no voltage of output {pin} printed")
            if abs(volts - vdd * level) > OUTPUT_LEVEL * vdd:
                raise RhbdError(f"{where}: output {pin} stands at {volts:.4g} V, where the function gives {level}")
        # Inputs feed gate leakage, so the power of every source is counted.
        power = -vdd * current
        for pin, level in state.items():
            drawn = found.get(f"s{index}_i_{node(pin)}")
            if drawn is None or not math.isfinite(drawn):
                raise RhbdError(f"{where}: no current of input {pin} printed")
            power -= vdd * level * drawn
        listed.append({"state": state, "when": condition, "power_pw": power * 1e12 + 0.0})
    return listed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run_table(table, folder):
    folder = Path(folder) / table.stem
    text = spice.run(tables.deck(table), folder, "table", table.where(), tables.locate(table))
    return tables.results(table, text, folder / "table.log")


def _run_leakage(job, folder):
    folder = Path(folder) / "leakage"
    text = spice.run(leakage_deck(job), folder, "leakage", job.where())
    return leakage_results(job, text, folder / "leakage.log")


def workers():
    return len(os.sched_getaffinity(0))


def _tasks(item):
    if isinstance(item, sequential.Plan):
        return [(job, sequential.run, (job, item.folder)) for job in item.jobs]
    return ([(table, _run_table, (table, item.folder)) for table in item.tables]
            + [(swing, pins.run, (swing, item.folder)) for swing in item.swings or []]
            + [("leakage", _run_leakage, (item.leakage, item.folder))])


def execute(plans, count=None):
    """Run every table and leakage deck of the plans in a pool, and return their results.

    A failure cancels the runs that have not started. Once the running ones are done, the
    failure that comes first in the plans is raised, so that a run ends on the same error
    whatever the order in which the workers finished."""
    tasks, results = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=count or workers()) as pool:
        for index, item in enumerate(plans):
            for key, work, arguments in _tasks(item):
                tasks[pool.submit(work, *arguments)] = (index, key)
        for future in concurrent.futures.as_completed(tasks):
            if future.exception() is not None:
                pool.shutdown(wait=True, cancel_futures=True)
                break
            results[tasks[future]] = future.result()
    for future in tasks:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return results


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def _round(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, list):
        return [_round(item) for item in value]
    if isinstance(value, dict):
        return {key: _round(item) for key, item in value.items()}
    return value


def _capacitances(item, found):
    """Charge over swing of each input, from the runs of its first arc under its first side state."""
    if item.swings is not None:
        return {swing.pin: found[swing] for swing in item.swings}
    listed = {}
    for pin in item.function.inputs:
        arc = next(arc for arc in item.arcs if arc.input == pin)
        measured = {}
        for table in (table for table in item.tables if table.arc == arc and table.state == 0):
            row, column = table.grid.capacitance_point
            value = found[table]["capacitance_pf"][row][column]
            if not value > 0:
                raise RhbdError(f"{table.where((row, column))}: charge over swing gives {value:.4g} pF")
            measured["rise" if table.input_rises else "fall"] = value
        listed[pin] = {"rise_capacitance_pf": measured["rise"], "fall_capacitance_pf": measured["fall"]}
    return listed


def _record(item, found):
    corner, grid = item.corner, item.grid
    arcs = []
    for arc in item.arcs:
        candidates = []
        for state in range(len(arc.side_states)):
            merged = {}
            for table in (table for table in item.tables if table.arc == arc and table.state == state):
                merged.update({name: rows for name, rows in found[table].items() if name != "capacitance_pf"})
            candidates.append(merged)
        merged, chosen = tables.slowest(candidates, grid.centre)
        arcs.append({"input": arc.input, "output": arc.output, "sense": arc.sense,
                     "side_states": list(arc.side_states), "slowest": arc.side_states[chosen],
                     **{name: merged[name] for name in ARC_TABLES}})
    return _round({
        "generator": GENERATOR,
        "cell": item.cell.name, "corner": corner.name, "process": corner.process,
        "vdd": corner.vdd, "temp": corner.temp,
        "netlist": _relative(item.cell.netlist),
        "index_transition_ns": list(grid.transitions), "index_load_pf": list(grid.loads),
        "inputs": _capacitances(item, found),
        "outputs": {pin: {"function": item.function.output_function(pin)} for pin in item.function.outputs},
        "arcs": arcs,
        "leakage": found["leakage"],
    })


def dumps(content):
    """JSON with every list of numbers on one line."""
    text = json.dumps(content, indent=2)
    return re.sub(r"\[\s+([-0-9.eE+,\s]+?)\s+\]", lambda match: "[" + re.sub(r"\s+", " ", match[1]) + "]", text) + "\n"


def _count(items, noun):
    return f"{len(items)} {noun}" + ("" if len(items) == 1 else "s")


def record_path(build, corner, cell):
    return Path(build) / "char" / corner.name / f"{cell}.json"


def characterise(cells, corners, build, grid=Grid(), settings=Settings(), count=None, echo=None,
                 timing=sequential.Timing()):
    """Characterise cells at corners and write their records, all of them only once every run has passed."""
    build = Path(build)
    for cell, corner in itertools.product(cells, corners):
        record_path(build, corner, cell.name).unlink(missing_ok=True)
    plans = [sequential.plan(cell, corner, build, grid, timing) if cell.sequential
             else plan(cell, corner, build, grid, settings) for cell, corner in itertools.product(cells, corners)]
    results = execute(plans, count)

    records = []
    for index, item in enumerate(plans):
        found = {key[1]: value for key, value in results.items() if key[0] == index}
        if isinstance(item, sequential.Plan):
            content = _round({"generator": GENERATOR, **sequential.record(item, found),
                              "netlist": _relative(item.cell.netlist)})
        else:
            content = _record(item, found)
        records.append((record_path(build, item.corner, item.cell.name), content))
    written = []
    for path, content in records:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(dumps(content))
        written.append(path)
        if echo:
            constraints = f"{_count(content['constraints'], 'constraint')}, " if "constraints" in content else ""
            echo(f"{content['cell']} at {content['corner']}: {_count(content['arcs'], 'arc')}, {constraints}"
                 f"{_count(content['leakage'], 'leakage state')}, {_relative(path)}")
    return written
