# ----------------------------------------------------------------------------
# tables.py  delay, transition and energy tables of one arc
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from rhbd import RhbdError
from rhbd.characterise import spice
from rhbd.characterise.spice import node

INDEX_TRANSITION_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
INDEX_LOAD_PF       = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

CAPACITANCE_TRANSITION_NS = 0.0966
RAMP_SHARE                = 0.6
POINT                     = re.compile(r"^point \d+ \d+$")


@dataclass(frozen=True)
class Grid:
    transitions: tuple = INDEX_TRANSITION_NS
    loads: tuple = INDEX_LOAD_PF

    @property
    def centre(self):
        return len(self.transitions) // 2, len(self.loads) // 2

    @property
    def capacitance_point(self):
        row = min(range(len(self.transitions)),
                  key=lambda index: abs(self.transitions[index] - CAPACITANCE_TRANSITION_NS))
        return row, min(range(len(self.loads)), key=lambda index: self.loads[index])


@dataclass(frozen=True)
class Settings:
    settle_ns: float        = 0.5      # window after the ramp, at no load
    settle_ns_per_pf: float = 50.0     # and more for each pF of load
    growth: float           = 4.0      # window factor of each retry
    retries: int            = 2
    settled: float          = 0.01     # output within this share of vdd of its rail
    window_steps: int       = 200      # least time points in a window
    ramp_steps: int         = 20       # least time points in the input ramp
    options: str            = "klu method=gear reltol=1e-4 chgtol=1e-17 trtol=0.15 abstol=1e-12 vntol=1e-7"

    def windows(self, ramp_ns, load_pf):
        settle = self.settle_ns + self.settle_ns_per_pf * load_pf
        return [ramp_ns + settle * self.growth ** attempt for attempt in range(self.retries + 1)]

    def max_step(self, ramp_ns, window_ns):
        return min(window_ns / self.window_steps, ramp_ns / self.ramp_steps)


@dataclass(frozen=True, eq=False)
class Table:
    """One output edge of one arc under one side state, over the whole grid."""
    cell: str
    corner: object
    netlist: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    arc: object
    state: int
    output_rises: bool
    grid: Grid
    settings: Settings

    @property
    def input_rises(self):
        return self.arc.input_edge(self.state, self.output_rises)

    @property
    def edge(self):
        return "rise" if self.output_rises else "fall"

    @property
    def stem(self):
        return f"{self.arc.input}-{self.arc.output}.s{self.state}.{self.edge}"

    def where(self, point=None):
        text = (f"{self.cell} at {self.corner.name}, arc {self.arc.input} to {self.arc.output} "
                f"({self.edge}, side state {self._state_text()})")
        if point is not None:
            row, column = point
            text += (f", point transition {self.grid.transitions[row]} ns, load {self.grid.loads[column]} pF")
        return text

    def _state_text(self):
        side = self.arc.side_states[self.state]
        return " ".join(f"{pin}={level}" for pin, level in side.items()) or "none"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _measures(table, window):
    vdd, output, pin = table.corner.vdd, node(table.arc.output), node(table.arc.input)
    edge = "rise" if table.output_rises else "fall"

    # meas find at= tstop can fall out of the interval, so the end values are read by index
    last = "[length(time)-1]"
    return [
        f"meas tran m_t50 when v({output})={0.5 * vdd:.9g} {edge}=last",
        f"meas tran m_t20 when v({output})={0.2 * vdd:.9g} {edge}=last",
        f"meas tran m_t80 when v({output})={0.8 * vdd:.9g} {edge}=last",
        f"meas tran m_qdd integ i(vvdd) from=0 to={window:.9g}",
        f"meas tran m_qin integ i(v{pin}) from=0 to={window:.9g}",
        f"let m_vend = v({output}){last}",
        f"let m_idd0 = i(vvdd)[0]",
        f"let m_idd1 = i(vvdd){last}",
        f"let m_iin0 = i(v{pin})[0]",
        f"let m_iin1 = i(v{pin}){last}",
        f"let m_window = time{last}",
    ]


QUANTITIES = ("vend", "window", "t50", "t20", "t80", "qdd", "qin", "idd0", "idd1", "iin0", "iin1")


def _attempt(table, ramp, window, depth):
    step = table.settings.max_step(ramp, window) * 1e-9
    lines = [f"tran {step:.6g} {window * 1e-9:.9g} 0 {step:.6g}", *_measures(table, window * 1e-9)]
    return ["  " * depth + line for line in lines]


def deck(table):
    corner, vdd = table.corner, table.corner.vdd
    arc, settings = table.arc, table.settings
    side = arc.side_states[table.state]
    start = 0.0 if table.input_rises else vdd
    final = vdd if table.output_rises else 0.0
    lines = spice.header(corner, f"{table.stem} of {table.cell} at {corner.name}, written by rhbd.characterise")
    lines += spice.instance(table.cell, table.netlist, table.ports, corner)
    for pin in table.inputs:
        if pin == arc.input:
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 {start:g} 1e-9 {vdd - start:g})")
        else:
            lines.append(f"v{node(pin)} {node(pin)} 0 {vdd * side.get(pin, 0):g}")
    for pin in table.outputs:
        lines.append(f"cload_{node(pin)} {node(pin)} 0 {min(table.grid.loads)}p")
    lines += [f".option {settings.options}", ".control"]

    # Each point retries with a longer window where its output has not settled
    for row, transition in enumerate(table.grid.transitions):
        for column, load in enumerate(table.grid.loads):
            prefix = f"p{row}_{column}_"
            ramp = transition / RAMP_SHARE
            lines += [f"echo point {row} {column}",
                      f"alter cload_{node(arc.output)} = {load * 1e-12:.9g}",
                      f"alter @v{node(arc.input)}[pwl] = [ 0 {start:g} {ramp * 1e-9:.9g} {vdd - start:g} ]"]
            windows = settings.windows(ramp, load)
            for depth, window in enumerate(windows):
                if depth:
                    lines.append("  " * (depth - 1) + f"if abs(m_vend - {final:g}) gt {settings.settled * vdd:.9g}")
                lines += _attempt(table, ramp, window, depth)
            lines += ["  " * depth + "end" for depth in reversed(range(len(windows) - 1))]
            for quantity in QUANTITIES:
                lines += [f"let {prefix}{quantity} = m_{quantity}", f"print {prefix}{quantity}"]
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def locate(table):
    """The place of an ngspice error in a table's log: the last point that the log announced."""
    def place(lines):
        points = [line.split()[1:] for line in lines if POINT.match(line)]
        return table.where(tuple(map(int, points[-1]))) if points else None
    return place


def _point(table, printed, failed, point, log):
    prefix = f"p{point[0]}_{point[1]}_"

    def read(quantity):
        value = printed.get(prefix + quantity)
        if value is None:
            reason = "measure failed" if f"m_{quantity}" in failed else "no value printed"
            raise RhbdError(f"{table.where(point)}: {reason} for {quantity}" + (f" (see {log})" if log else ""))
        if not math.isfinite(value):
            raise RhbdError(f"{table.where(point)}: {quantity} is {value}")
        return value

    # The end level is judged first, because a window too short also fails the crossings
    vdd, settled = table.corner.vdd, table.settings.settled * table.corner.vdd
    final = vdd if table.output_rises else 0.0
    end, window = read("vend"), read("window")
    if abs(end - final) > settled:
        raise RhbdError(f"{table.where(point)}: output {table.arc.output} is at {end:.4g} V at the end of the "
                        f"longest window ({window * 1e9:.4g} ns), not settled within {settled:.4g} V of {final:g} V")
    return {quantity: read(quantity) for quantity in QUANTITIES}


def results(table, text, log=None):
    """{table name: rows}, with the input's charge over swing in pF, from the log of one run."""
    vdd, grid = table.corner.vdd, table.grid
    printed, failed = spice.values(text), spice.failed_measures(text)
    delay, transition, energy, capacitance = ([[None] * len(grid.loads) for _ in grid.transitions]
                                              for _ in range(4))

    for row, index_transition in enumerate(grid.transitions):
        for column, load in enumerate(grid.loads):
            found = _point(table, printed, failed, (row, column), log)
            ramp, window = index_transition / RAMP_SHARE * 1e-9, found["window"]
            delay[row][column] = (found["t50"] - ramp / 2) * 1e9
            transition[row][column] = abs(found["t80"] - found["t20"]) * 1e9

            # Supply currents are negative where a source delivers charge
            leakage = -vdd * (found["idd0"] + found["idd1"]) / 2
            drawn = -found["qdd"]
            load_charge = load * 1e-12 * vdd if table.output_rises else 0.0
            energy[row][column] = (vdd * (drawn - load_charge) - leakage * window) * 1e12

            static = (found["iin0"] + found["iin1"]) / 2 * window
            charge = -(found["qin"] - static)
            capacitance[row][column] = (charge if table.input_rises else -charge) / vdd * 1e12

    edge = table.edge
    return {f"cell_{edge}": delay, f"{edge}_transition": transition, f"{edge}_energy_pj": energy,
            "capacitance_pf": capacitance}


def slowest(candidates, centre):
    """Point by point the greatest value of each table over several side states, and the
    index of the state whose delay at the centre, rise and fall together, is greatest.

    candidates is a list of {table name: rows}, one for each side state."""
    if not candidates:
        raise RhbdError("no side state to pick from")
    merged = {}
    for name in candidates[0]:
        rows = [candidate[name] for candidate in candidates]
        merged[name] = [[max(values) for values in zip(*row_set)] for row_set in zip(*rows)]
    row, column = centre

    def centre_delay(index):
        return sum(candidates[index][name][row][column] for name in ("cell_rise", "cell_fall")
                   if name in candidates[index])

    chosen = max(range(len(candidates)), key=lambda index: (centre_delay(index), -index))
    return merged, chosen
