# ----------------------------------------------------------------------------
# sequential.py  ngspice characteriser of edge-triggered flip-flops
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from rhbd import RhbdError
from rhbd.characterise import spice
from rhbd.characterise.spice import node
from rhbd.characterise.tables import CAPACITANCE_TRANSITION_NS, POINT, RAMP_SHARE, Grid, Settings

CONSTRAINT_TRANSITION_NS = (0.0186, 0.3294, 1.263)
KINDS                    = ("setup", "hold")
EDGES                    = ("rise", "fall")
QUANTITIES               = ("vend", "window", "t50", "t20", "t80", "qdd", "qclk", "idd0", "idd1", "iclk0", "iclk1")
RELEASES                 = ("recovery", "removal")
RACES                    = {"setup": "setup", "hold": "hold", "recovery": "setup", "removal": "hold"}
SIDES                    = ((0, 0), (0, 1), (1, 0), (1, 1))
CLEAR                    = re.compile(r"^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$")


@dataclass(frozen=True)
class Timing:
    constraints: tuple    = CONSTRAINT_TRANSITION_NS
    steps: int            = 10       # bisection steps of every setup and hold
    pushout: float        = 0.10     # clock-to-output delay growth that still passes
    near_ns: float        = 0.3      # bracket end beyond both ramps, data edge after the clock edge
    far_ns: float         = 2.0      # and with the data edge before it, for setup
    settle_ns: float      = 1.5      # window after the last edge of a constraint run
    edge_ns: float        = 0.03     # ramps of the edges that set the state
    preset_ns: tuple      = (0.1, 1.1, 1.2)    # clock rise, clock fall, data change
    lead_ns: float        = 0.1      # from the release of a held state to the first edge
    segment_ns: float     = 6.0      # each leakage state, averaged over its last nanosecond
    leakage_us: float     = 10.0     # each leakage state of a flip-flop with a clear, read at its end
    level: float          = 0.1      # share of vdd within which a settled output stands
    options: str          = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=1e-12 vntol=1e-7"
    table_options: str    = "klu method=gear reltol=1e-4 chgtol=1e-17 trtol=0.5 abstol=1e-12 vntol=1e-7"
    table_step_ns: float  = 0.1      # largest time step of the clock-to-output tables
    quiet_ns: float       = 1.5      # each clear pin window after its ramp, and each settle between its states


@dataclass(frozen=True)
class Flop:
    """A flip-flop with one clock, one data input, one output and an optional clear, each named by its netlist."""
    cell: str
    corner: object
    netlist: str
    ports: tuple
    clock: str
    data: str
    output: str
    grid: Grid = Grid()
    timing: Timing = field(default_factory=Timing)
    clear: str = None
    active: int = 0        # level of the clear pin that clears
    others: tuple = ()     # outputs that are loaded and left out

    @property
    def idle(self):
        return 1 - self.active

    @property
    def clear_function(self):
        return self.clear if self.active else f"!{self.clear}"

    def where(self, what=None):
        return f"{self.cell} at {self.corner.name}" + (f", {what}" if what else "")


def clear_pin(text, where):
    """(pin, level that clears) of a clear expression, a pin name or a negated one."""
    match = CLEAR.match(text) if isinstance(text, str) else None
    if not match:
        raise RhbdError(f"{where}: clear {text!r} is not a pin name or a negated pin name")
    return match[2], 0 if match[1] else 1


@dataclass
class Plan:
    cell: object
    corner: object
    flop: Flop
    jobs: list
    folder: Path
    grid: Grid


@dataclass(frozen=True)
class Job:
    flop: Flop
    kind: str       # table, clock, data, constraint, leakage; with a clear: clear, clearpin, release, pulse
    edge: str = ""  # output edge of a table, data edge of a constraint
    constraint: str = ""
    level: int = None  # stored level of a clock job
    side: tuple = None  # clock and data levels of a clear arc or pulse run

    @property
    def stem(self):
        level = "" if self.level is None else str(self.level)
        side = "" if self.side is None else \
            f"{node(self.flop.clock)}{self.side[0]}-{node(self.flop.data)}{self.side[1]}"
        return "-".join(part for part in (self.kind, self.constraint, self.edge, level, side) if part)

    @property
    def held(self):
        """(stored level, data level) of the state that every run of the deck starts from, or None."""
        if self.kind == "table":
            return (0, 1) if self.edge == "rise" else (1, 0)
        if self.kind == "clock":
            return self.level, self.level
        if self.kind == "constraint":
            return constraint_levels(self.constraint, self.edge)[:2]
        if self.kind in ("clear", "pulse"):
            return None if self.side is None else (1, self.side[1])
        if self.kind == "clearpin":
            return 0, 0
        if self.kind == "release":
            return 0, 1
        return None

    @property
    def standing(self):
        """(clock level, clear level) at the end of the held state's preset; the clear level is None without a clear."""
        flop = self.flop
        if flop.clear is None:
            return 0, None
        if self.kind in ("clear", "pulse"):
            return self.side[0], flop.idle
        return 0, flop.active if self.kind == "release" else flop.idle

    def where(self, point=None):
        flop = self.flop
        text = {"table": f"arc {flop.clock} to {flop.output} ({self.edge})",
                "clock": f"pin {flop.clock} with no data change, {flop.output} at {self.level}",
                "data": f"pin {flop.data}",
                "constraint": f"{self.constraint} of {flop.data} ({self.edge})",
                "leakage": "leakage",
                "clear": f"arc {flop.clear} to {flop.output} (fall)",
                "clearpin": f"pin {flop.clear} with {flop.output} at 0",
                "release": f"{self.constraint} of {flop.clear} against {flop.clock}",
                "pulse": f"pulse width of {flop.clear}"}[self.kind]
        if self.side is not None:
            text += f", {flop.clock}={self.side[0]} {flop.data}={self.side[1]}"
        if point is not None:
            row, column = point
            if self.kind in ("constraint", "release"):
                timing = flop.timing
                pin = flop.data if self.kind == "constraint" else flop.clear
                text += (f", point {flop.clock} transition {timing.constraints[row]} ns, "
                         f"{pin} transition {timing.constraints[column]} ns")
            elif self.kind == "pulse":
                text += f", transition {flop.timing.constraints[row]} ns"
            elif self.kind in ("table", "clear"):
                grid = self.flop.grid
                text += f", point transition {grid.transitions[row]} ns, load {grid.loads[column]} pF"
            elif self.kind == "clock":
                text += f", transition {self.flop.grid.transitions[row]} ns"
            else:
                text += f", transition {self.flop.grid.transitions[row]} ns"
        return self.flop.where(text)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell, corner, build, grid=Grid(), timing=Timing()):
    where = f"{cell.name} at {corner.name}"
    ports = spice.subckt_ports(cell.netlist, cell.name, where)
    missing = [supply for supply in spice.SUPPLIES if supply not in (port.upper() for port in ports)]
    if missing:
        raise RhbdError(f"{where}: netlist {cell.netlist} has no port {missing[0]}")
    signals = [port for port in ports if port.upper() not in spice.SUPPLIES]
    clear, active = (None, 0) if cell.clear is None else clear_pin(cell.clear, where)
    roles = (("clocked_on", cell.clocked_on), ("next_state", cell.next_state)) + ((("clear", clear),) if clear else ())
    for role, pin in roles:
        if not isinstance(pin, str) or pin not in signals:
            raise RhbdError(f"{where}: {role} '{pin}' is no port of {cell.netlist}")
    if cell.clocked_on == cell.next_state:
        raise RhbdError(f"{where}: clocked_on and next_state are both {cell.clocked_on}")
    if clear in (cell.clocked_on, cell.next_state):
        raise RhbdError(f"{where}: clear {clear} is also clocked_on or next_state")
    inputs = [pin for _, pin in roles]
    outputs = [port for port in signals if port not in inputs]
    chosen = cell.output
    if chosen is not None and chosen not in outputs:
        raise RhbdError(f"{where}: output '{chosen}' is no output port of {cell.netlist}")
    if chosen is None and len(outputs) != 1:
        raise RhbdError(f"{where}: expected one output besides {' and '.join(inputs)}, "
                        f"found {', '.join(outputs) or 'none'}")
    output = chosen or outputs[0]
    for index in timing.constraints:
        if index not in grid.transitions:
            raise RhbdError(f"{where}: constraint transition {index} ns is not on the library's transition index")

    flop = Flop(cell.name, corner, str(Path(cell.netlist).resolve()), tuple(ports), cell.clocked_on,
                cell.next_state, output, grid, timing, clear, active,
                tuple(port for port in outputs if port != output))
    jobs = [Job(flop, "table", edge) for edge in EDGES]
    jobs += [Job(flop, "clock", level=level) for level in (0, 1)]
    jobs += [Job(flop, "data"), Job(flop, "leakage")]
    jobs += [Job(flop, "constraint", edge, kind) for kind in KINDS for edge in EDGES]
    if clear:
        jobs += [Job(flop, "clear", "fall"), Job(flop, "clearpin")]
        jobs += [Job(flop, "release", constraint=kind) for kind in RELEASES]
        jobs += [Job(flop, "pulse", side=side) for side in SIDES]
    folder = Path(build) / "char" / corner.name / "runs" / cell.name
    return Plan(cell, corner, flop, jobs, folder, grid)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def _opening(flop, job, inputs, options, state=None):
    """Title, models, cell, sources and loads of a deck; a clear pin not given stands idle."""
    corner = flop.corner
    if flop.clear and flop.clear not in inputs:
        inputs = {**inputs, flop.clear: corner.vdd * flop.idle}
    lines = spice.header(corner, f"{job.stem} of {flop.cell} at {corner.name}, written by rhbd.characterise")
    lines += spice.instance(flop.cell, flop.netlist, flop.ports, corner)
    lines += [f"v{node(pin)} {node(pin)} 0 {level:g}" for pin, level in inputs.items()]
    lines += [f"cload_{node(pin)} {node(pin)} 0 {min(flop.grid.loads)}p" for pin in (flop.output, *flop.others)]
    lines += held_lines(state) if state else []
    lines += [f".option {options}", ".control"]
    return lines


def _preset(flop, stored, data_after, clock_after=0):
    """Edges that store a level and then set the data input: (clock points, data points), in seconds.

    The DC operating point leaves the slave latch undecided, so every run first stores its level."""
    vdd, timing = flop.corner.vdd, flop.timing
    rise, fall, change = (value * 1e-9 for value in timing.preset_ns)
    edge = timing.edge_ns * 1e-9
    clock = [(0, 0), (rise, 0), (rise + edge, vdd)] + ([] if clock_after else [(fall, vdd), (fall + edge, 0)])
    data = [(0, vdd * stored), (change, vdd * stored), (change + edge, vdd * data_after)]
    return clock, data


def _driven(job):
    """(pin, level before its edge, tag of its measures) of the input that a table deck drives."""
    if job.kind == "clear":
        return job.flop.clear, job.flop.idle, "clr"
    return job.flop.clock, 0, "clk"


def _quantities(tag):
    return tuple(name.replace("clk", tag) for name in QUANTITIES)


def table_deck(job, state=None):
    """Clock-to-output or clear-to-output delay, transition and energy over the grid, each point from the held state."""
    flop, vdd, grid = job.flop, job.flop.corner.vdd, job.flop.grid
    rises = job.edge == "rise"
    pin, begin, tag = _driven(job)
    output, clock = node(flop.output), node(pin)
    final = vdd if rises else 0.0
    start = flop.timing.lead_ns
    inputs = {flop.clock: vdd * job.side[0], flop.data: vdd * job.side[1]} if job.kind == "clear" else \
        {flop.clock: 0, flop.data: vdd * job.held[1]}
    lines = _opening(flop, job, inputs, flop.timing.table_options, state)
    for row, transition in enumerate(grid.transitions):
        ramp = transition / RAMP_SHARE
        for column, load in enumerate(grid.loads):
            prefix = f"p{row}_{column}_"
            edge = [(0, vdd * begin), (start * 1e-9, vdd * begin), ((start + ramp) * 1e-9, vdd * (1 - begin))]
            lines += [f"echo point {row} {column}", f"alter cload_{output} = {load * 1e-12:.9g}",
                      f"alter @v{clock}[pwl] = {_pwl(edge)}"]
            windows = Settings().windows(ramp, load)
            for depth, window in enumerate(windows):
                indent = "  " * depth
                if depth:
                    lines.append("  " * (depth - 1) + f"if abs(m_vend - {final:g}) gt {0.01 * vdd:.9g}")
                stop = (start + window) * 1e-9
                step = min(window / 200, flop.timing.table_step_ns) * 1e-9
                lines += [indent + line for line in (
                    f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                    f"meas tran m_t50 when v({output})={0.5 * vdd:.9g} {job.edge}=last",
                    f"meas tran m_t20 when v({output})={0.2 * vdd:.9g} {job.edge}=last",
                    f"meas tran m_t80 when v({output})={0.8 * vdd:.9g} {job.edge}=last",
                    f"meas tran m_qdd integ i(vvdd) from={start * 1e-9:.9g} to={stop:.9g}",
                    f"meas tran m_q{tag} integ i(v{clock}) from={start * 1e-9:.9g} to={stop:.9g}",
                    f"meas tran m_idd0 find i(vvdd) at={start * 1e-9:.9g}",
                    f"meas tran m_i{tag}0 find i(v{clock}) at={start * 1e-9:.9g}",
                    f"let m_vend = v({output})[length(time)-1]",
                    "let m_idd1 = i(vvdd)[length(time)-1]",
                    f"let m_i{tag}1 = i(v{clock})[length(time)-1]",
                    f"let m_window = time[length(time)-1] - {start * 1e-9:.9g}")]
            lines += ["  " * depth + "end" for depth in reversed(range(len(windows) - 1))]
            for quantity in _quantities(tag):
                lines += [f"let {prefix}{quantity} = m_{quantity}", f"print {prefix}{quantity}"]
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ready(flop):
    """Time in ns after the preset by which the stored level and the data input stand still."""
    return max(flop.timing.preset_ns) + flop.timing.edge_ns + 0.1


def clock_deck(job, state=None):
    """Clock rise and fall with the data input at the stored level, at each transition."""
    flop, vdd, timing = job.flop, job.flop.corner.vdd, job.flop.timing
    clock = node(flop.clock)
    start = timing.lead_ns
    lines = _opening(flop, job, {flop.clock: 0, flop.data: vdd * job.level}, timing.table_options, state)
    for row, transition in enumerate(flop.grid.transitions):
        ramp = transition / RAMP_SHARE
        hold = ramp + 1.0
        edges = [(0, 0), (start * 1e-9, 0), ((start + ramp) * 1e-9, vdd),
                 ((start + hold) * 1e-9, vdd), ((start + hold + ramp) * 1e-9, 0)]
        stop = (start + 2 * hold) * 1e-9
        step = min(hold / 200, timing.table_step_ns) * 1e-9
        after = stop + 1e-11
        lines += [f"echo point {row} {job.level}",
                  f"alter @v{clock}[pwl] = {_pwl(edges)}",
                  f"tran {step:.6g} {after:.9g} 0 {step:.6g}"]
        for edge, begin, end in (("rise", start * 1e-9, (start + hold) * 1e-9), ("fall", (start + hold) * 1e-9, stop)):
            prefix = f"c{row}_{edge}_"
            lines += [f"meas tran {prefix}qdd integ i(vvdd) from={begin:.9g} to={end:.9g}",
                      f"meas tran {prefix}qclk integ i(v{clock}) from={begin:.9g} to={end:.9g}",
                      f"meas tran {prefix}idd0 find i(vvdd) at={begin:.9g}",
                      f"meas tran {prefix}idd1 find i(vvdd) at={end:.9g}",
                      f"meas tran {prefix}iclk0 find i(v{clock}) at={begin:.9g}",
                      f"meas tran {prefix}iclk1 find i(v{clock}) at={end:.9g}",
                      f"meas tran {prefix}vout find v({node(flop.output)}) at={end:.9g}",
                      f"let {prefix}window = {end - begin:.9g}"]
            lines += [f"print {prefix}{name}" for name in ("qdd", "qclk", "idd0", "idd1", "iclk0", "iclk1",
                                                           "vout", "window")]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_deck(job, state=None):
    """Data rise and fall at the capacitance transition, with the clock low and high."""
    flop, vdd = job.flop, job.flop.corner.vdd
    data = node(flop.data)
    ramp = CAPACITANCE_TRANSITION_NS / RAMP_SHARE
    start, hold = 0.3, ramp + 0.7
    stop = (start + 2 * hold) * 1e-9
    lines = _opening(flop, job, {flop.clock: 0, flop.data: 0}, flop.timing.table_options)
    edges = [(0, 0), (start * 1e-9, 0), ((start + ramp) * 1e-9, vdd), ((start + hold) * 1e-9, vdd),
             ((start + hold + ramp) * 1e-9, 0)]
    lines.append(f"alter @v{data}[pwl] = {_pwl(edges)}")
    for level in (0, 1):
        step = min(hold / 200, flop.timing.table_step_ns) * 1e-9
        lines += [f"echo point {level}", f"alter v{node(flop.clock)} dc = {vdd * level:g}",
                  f"tran {step:.6g} {stop + 1e-11:.9g} 0 {step:.6g}"]
        for edge, begin, end in (("rise", start * 1e-9, (start + hold) * 1e-9), ("fall", (start + hold) * 1e-9, stop)):
            prefix = f"d{level}_{edge}_"
            lines += [f"meas tran {prefix}qin integ i(v{data}) from={begin:.9g} to={end:.9g}",
                      f"meas tran {prefix}iin0 find i(v{data}) at={begin:.9g}",
                      f"meas tran {prefix}iin1 find i(v{data}) at={end:.9g}",
                      f"let {prefix}window = {end - begin:.9g}"]
            lines += [f"print {prefix}{name}" for name in ("qin", "iin0", "iin1", "window")]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_states(flop):
    """(clock, data, stored) of each leakage segment after a preset that stores 0; each state once."""
    return [(0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1)]


def cleared_states(flop):
    """(clock, data) of each leakage segment with the clear asserted, after those of leakage_states."""
    return [(0, 1), (1, 1), (1, 0), (0, 0)] if flop.clear else []


def _segments(flop):
    """(clock, data, stored, clear level or None) of every leakage segment, in order."""
    idle = flop.idle if flop.clear else None
    return ([(clock, data, stored, idle) for clock, data, stored in leakage_states(flop)]
            + [(clock, data, 0, flop.active) for clock, data in cleared_states(flop)])


def leakage_deck(job, state=None):
    """Every leakage segment in one run, from a preset that stores 0.

    A node passed high through an NMOS creeps up for microseconds, and its current still
    stands at ten times the leakage after 6 ns. A flip-flop with a clear therefore holds each
    state for 10 us and reads its currents at the end. The others keep the 6 ns segments that
    their records were made with."""
    flop, vdd, timing = job.flop, job.flop.corner.vdd, job.flop.timing
    edge = timing.edge_ns * 1e-9
    length = timing.leakage_us * 1e-6 if flop.clear else timing.segment_ns * 1e-9
    segments = _segments(flop)
    clock_points, data_points = _preset(flop, 0, 0)
    clear_points = [(0, vdd * flop.idle)]
    begin = _ready(flop) * 1e-9
    for index, (clock, data, _, clear) in enumerate(segments):
        at = begin + index * length
        clock_points += [(at, clock_points[-1][1]), (at + edge, vdd * clock)]
        data_points += [(at, data_points[-1][1]), (at + edge, vdd * data)]
        if flop.clear:
            clear_points += [(at, clear_points[-1][1]), (at + edge, vdd * clear)]
    stop = begin + len(segments) * length + 1e-11
    lines = _opening(flop, job, {flop.clock: 0, flop.data: 0}, "klu method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15")
    lines += [f"alter @v{node(flop.clock)}[pwl] = {_pwl(clock_points)}",
              f"alter @v{node(flop.data)}[pwl] = {_pwl(data_points)}"]
    lines += [f"alter @v{node(flop.clear)}[pwl] = {_pwl(clear_points)}"] if flop.clear else []
    lines += [f"tran 10p {stop:.9g} 0 {length / 20:.6g}"]
    names = ("idd", "iclk", "idata", "vout") + (("iclr",) if flop.clear else ())
    for index in range(len(segments)):
        end = begin + (index + 1) * length
        prefix = f"s{index}_"

        def current(name, source):
            if flop.clear:
                return f"meas tran {prefix}{name} find i({source}) at={end:.9g}"
            return f"meas tran {prefix}{name} avg i({source}) from={end - 1e-9:.9g} to={end:.9g}"
        lines += [current("idd", "vvdd"), current("iclk", f"v{node(flop.clock)}"),
                  current("idata", f"v{node(flop.data)}"),
                  f"meas tran {prefix}vout find v({node(flop.output)}) at={end:.9g}"]
        lines += [current("iclr", f"v{node(flop.clear)}")] if flop.clear else []
        lines += [f"print {prefix}{name}" for name in names]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def constraint_plan(flop, kind, row, column):
    """Times in ns of one constraint point: clock ramp start, both ramps, bracket and stop.

    The master latch takes most of a nanosecond to resolve a write, so where the data edge
    comes before the clock edge (setup passing, hold failing) it is done the far margin
    before the clock edge starts. Otherwise it starts the near margin after it ends."""
    timing = flop.timing
    clock_ramp = timing.constraints[row] / RAMP_SHARE
    data_ramp = timing.constraints[column] / RAMP_SHARE
    start = timing.lead_ns + data_ramp + timing.far_ns
    ramps = clock_ramp / 2 + data_ramp / 2
    low, high = (-(ramps + timing.near_ns), ramps + timing.far_ns) if kind == "setup" else \
        (-(ramps + timing.far_ns), ramps + timing.near_ns)
    stop = start + clock_ramp + data_ramp + timing.near_ns + timing.settle_ns
    return {"start": start, "clock_ramp": clock_ramp, "data_ramp": data_ramp, "low": low, "high": high,
            "stop": stop, "middle": start + clock_ramp / 2}


def constraint_levels(kind, edge):
    """(stored level before the race, data level before its edge, output level that must result)."""
    after = 1 if edge == "rise" else 0
    if kind == "setup":
        return 1 - after, 1 - after, after
    return after, 1 - after, 1 - after


SEARCH_VECTORS = ("low", "high", "ref", "okhigh", "oklow", "guess", "trials")


def search_declarations(prefixes):
    """The search's vectors, made before the first run so that destroy all leaves them."""
    lines = [f"let {prefix}{name} = 0" for prefix in prefixes for name in SEARCH_VECTORS]
    return lines + [f"let {name} = 0" for name in ("mid", "probe", "m_pass", "m_delay", "m_above", "m_below")]


def search_lines(prefix, bracket, steps, trial, guess=None, reach=8):
    """ngspice lines of one setup or hold search over bracket (low, high), in s.

    The first run, at the passing end, gives the reference delay. With no guess, the failing
    end is run next and the bracket is halved steps times. A guess (an expression in earlier
    points' results) is tried first reach resolutions to either side, and the bisection then
    halves whichever bracket those runs leave until it is one resolution wide, so the result
    has the resolution of the plain bisection and never needs more than steps halvings.
    trial(vector, pushout) gives the lines of one run, which set m_pass and m_delay."""
    low, high = bracket
    step = (high - low) / 2 ** steps
    counted = [f"let {prefix}trials = {prefix}trials + 1", "destroy all"]
    lines = [f"let {prefix}low = {low:.9g}", f"let {prefix}high = {high:.9g}", f"let {prefix}trials = 0"]
    lines += trial(f"{prefix}high", False) + [f"let {prefix}ref = m_delay", f"let {prefix}okhigh = m_pass"] + counted
    if guess is None:
        lines += trial(f"{prefix}low", True) + [f"let {prefix}oklow = m_pass"] + counted
    else:
        # The failing end is run only where both probes pass
        lines += [f"let {prefix}guess = {guess}",
                  f"let probe = {prefix}guess + {reach * step:.9g}",
                  f"if probe gt {prefix}high", f"  let probe = {prefix}high", "end"]
        lines += trial("probe", True) + ["let m_above = m_pass"] + counted
        lines += ["if m_above",
                  f"  let {prefix}high = probe",
                  f"  let probe = {prefix}guess - {reach * step:.9g}",
                  f"  if probe lt {prefix}low", f"    let probe = {prefix}low", "  end"]
        lines += ["  " + line for line in trial("probe", True) + ["let m_below = m_pass"] + counted]
        lines += ["  if m_below",
                  f"    let {prefix}high = probe"]
        lines += ["    " + line for line in trial(f"{prefix}low", True) + [f"let {prefix}oklow = m_pass"] + counted]
        lines += ["  else", f"    let {prefix}low = probe", f"    let {prefix}oklow = 0", "  end",
                  "else", f"  let {prefix}low = probe", f"  let {prefix}oklow = 0", "end"]
    lines += [f"repeat {steps}",
              f"  if ({prefix}high - {prefix}low) gt {step * (1 + 1e-6):.9g}",
              f"    let mid = ({prefix}low + {prefix}high) / 2"]
    lines += ["    " + line for line in trial("mid", True)]
    lines += ["    if m_pass", f"      let {prefix}high = mid", "    else", f"      let {prefix}low = mid", "    end"]
    lines += ["    " + line for line in counted] + ["  end", "end"]
    return lines + [f"print {prefix}{name}" for name in SEARCH_VECTORS]


def constraint_deck(job, state=None):
    """Setup or hold of one data edge at each point, or recovery or removal of the clear's release.

    A run passes where the output ends within the level share of its due rail and its
    delay from the clock's 50 % point is at most (1 + pushout) times that at the passing
    bracket end, which serves as the reference. Recovery is judged the same way, with D at 1
    and the release in place of the data edge. A removal run passes where the output stays
    within the level share of 0 throughout. All four change little more than
    additively over the grid, so each point past the first row and column is searched from
    the guess that its three earlier neighbours give."""
    flop, vdd, timing = job.flop, job.flop.corner.vdd, job.flop.timing
    kind = RACES[job.constraint]
    if job.kind == "release":
        before, after, result = flop.active, flop.idle, 1
        inputs = {flop.clock: 0, flop.data: vdd, flop.clear: vdd * before}
        data = node(flop.clear)
    else:
        stored, before, result = constraint_levels(kind, job.edge)
        after = 1 if job.edge == "rise" else 0
        inputs = {flop.clock: 0, flop.data: vdd * before}
        data = node(flop.data)
    output = node(flop.output)
    crossing = "rise" if result else "fall"
    size = len(timing.constraints)
    points = [(row, column) for row in range(size) for column in range(size)]
    lines = _opening(flop, job, inputs, timing.options, state)
    lines += search_declarations(f"p{row}_{column}_" for row, column in points)

    for row, column in points:
        prefix = f"p{row}_{column}_"
        times = constraint_plan(flop, kind, row, column)
        start, clock_ramp, data_ramp = times["start"], times["clock_ramp"], times["data_ramp"]
        clock_points = [(0, 0), (start * 1e-9, 0), ((start + clock_ramp) * 1e-9, vdd)]
        middle, stop = times["middle"] * 1e-9, times["stop"] * 1e-9
        sign = -1 if kind == "setup" else 1

        def trial(gap, pushout):
            """ngspice lines that run the race at gap (a vector name, in s) and set m_pass."""
            text = [f"let d_start = {middle:.9g} + {sign} * {gap} - {data_ramp * 0.5e-9:.9g}",
                    f"let d_end = d_start + {data_ramp * 1e-9:.9g}",
                    f"alter @v{data}[pwl] = [ 0 {vdd * before:g} $&d_start {vdd * before:g} $&d_end {vdd * after:g} ]",
                    f"tran 10p {stop:.9g} 0 100p"]
            if job.constraint == "removal":
                # The clear must win the clock edge, so the output never leaves its level share of 0
                return text + [f"meas tran m_peak max v({output}) from=0 to={stop:.9g}",
                               "let m_delay = 0",
                               f"let m_pass = m_peak lt {timing.level * vdd:.9g}"]
            text += ["let m_t = -1",
                     f"meas tran m_t when v({output})={0.5 * vdd:.9g} {crossing}=last",
                     f"let m_v = v({output})[length(time)-1]",
                     f"let m_delay = m_t - {middle:.9g}",
                     f"let m_pass = (abs(m_v - {vdd * result:g}) lt {timing.level * vdd:.9g}) & (m_t gt {middle:.9g})"]
            if pushout:
                text.append(f"let m_pass = m_pass & (m_delay le {1 + timing.pushout:.9g} * {prefix}ref)")
            return text

        guess = None
        if row and column:
            guess = f"p{row}_{column - 1}_high + p{row - 1}_{column}_high - p{row - 1}_{column - 1}_high"
        lines += [f"echo point {row} {column}", f"alter @v{node(flop.clock)}[pwl] = {_pwl(clock_points)}"]
        lines += search_lines(prefix, (times["low"] * 1e-9, times["high"] * 1e-9), timing.steps, trial, guess)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clear_sequence(flop):
    """(pin, level) of the edge that leads into each clear pin state, and the state's (clock, data).

    From the held state with 0 stored, CLK and D low, every state keeps the output at 0."""
    return [(None, (0, 0)), ((flop.clock, 1), (1, 0)), ((flop.data, 1), (1, 1)), ((flop.clock, 0), (0, 1))]


def clearpin_deck(job, state=None):
    """The clear pin asserted and released with the output already at 0, in each clock and data state."""
    flop, vdd, timing = job.flop, job.flop.corner.vdd, job.flop.timing
    clear = node(flop.clear)
    lines = _opening(flop, job, {flop.clock: 0, flop.data: 0}, timing.table_options, state)
    edge, quiet = timing.edge_ns, timing.quiet_ns
    for row, transition in enumerate(flop.grid.transitions):
        ramp = transition / RAMP_SHARE
        hold = ramp + quiet
        points = {flop.clock: [(0, 0)], flop.data: [(0, 0)], flop.clear: [(0, vdd * flop.idle)]}
        windows, at = [], timing.lead_ns
        for change, _ in clear_sequence(flop):
            if change:
                pin, level = change
                points[pin] += [(at * 1e-9, points[pin][-1][1]), ((at + edge) * 1e-9, vdd * level)]
                at += edge + quiet
            for level, name in ((flop.active, "assert"), (flop.idle, "release")):
                points[flop.clear] += [(at * 1e-9, points[flop.clear][-1][1]), ((at + ramp) * 1e-9, vdd * level)]
                windows.append((name, at * 1e-9, (at + hold) * 1e-9))
                at += hold
        step = min(hold / 200, timing.table_step_ns) * 1e-9
        lines += [f"echo point {row} 0"]
        lines += [f"alter @v{node(pin)}[pwl] = {_pwl(values)}" for pin, values in points.items()]
        lines += [f"tran {step:.6g} {at * 1e-9 + 1e-11:.9g} 0 {step:.6g}"]
        for index, (name, begin, end) in enumerate(windows):
            prefix = f"c{row}_{index // 2}_{name}_"
            lines += [f"meas tran {prefix}qdd integ i(vvdd) from={begin:.9g} to={end:.9g}",
                      f"meas tran {prefix}qclr integ i(v{clear}) from={begin:.9g} to={end:.9g}",
                      f"meas tran {prefix}idd0 find i(vvdd) at={begin:.9g}",
                      f"meas tran {prefix}idd1 find i(vvdd) at={end:.9g}",
                      f"meas tran {prefix}iclr0 find i(v{clear}) at={begin:.9g}",
                      f"meas tran {prefix}iclr1 find i(v{clear}) at={end:.9g}",
                      f"meas tran {prefix}vout find v({node(flop.output)}) at={end:.9g}",
                      f"let {prefix}window = {end - begin:.9g}"]
            lines += [f"print {prefix}{quantity}" for quantity in CLEAR_PIN_QUANTITIES]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CLEAR_PIN_QUANTITIES = ("qdd", "qclr", "idd0", "idd1", "iclr0", "iclr1", "vout", "window")


def pulse_plan(flop, index):
    """Times in ns of the pulse searches at one clear transition: ramp, start, bracket and stop."""
    timing = flop.timing
    ramp = timing.constraints[index] / RAMP_SHARE
    low, high = 0.0, ramp + timing.far_ns
    start = timing.lead_ns
    return {"ramp": ramp, "start": start, "low": low, "high": high, "stop": start + high + ramp + timing.settle_ns}


def pulse_lines(flop, times, width):
    """ngspice lines of one clear pulse of width (a vector name, in s, 50 % to 50 %) that set m_pass.

    A pulse shorter than its ramp is a triangle that turns where both ramps meet."""
    vdd, level = flop.corner.vdd, flop.timing.level
    idle, active = vdd * flop.idle, vdd * flop.active
    ramp, start, stop = (times[key] * 1e-9 for key in ("ramp", "start", "stop"))
    return [f"let t_turn = {start + ramp:.9g}",
            f"let t_back = {start:.9g} + {width}",
            f"let v_low = {active:g}",
            f"if {width} lt {ramp:.9g}",
            f"  let t_turn = {start + ramp / 2:.9g} + {width} / 2",
            "  let t_back = t_turn",
            f"  let v_low = {idle:g} + ({active - idle:g}) * ({ramp:.9g} + {width}) / {2 * ramp:.9g}",
            "end",
            f"let t_end = {start + ramp:.9g} + {width}",
            f"alter @v{node(flop.clear)}[pwl] = [ 0 {idle:g} {start:.9g} {idle:g} $&t_turn $&v_low $&t_back $&v_low "
            f"$&t_end {idle:g} ]",
            f"tran 10p {stop:.9g} 0 100p",
            f"let m_v = v({node(flop.output)})[length(time)-1]",
            "let m_delay = 0",
            f"let m_pass = abs(m_v) lt {level * vdd:.9g}"]


def pulse_deck(job, state=None):
    """The least clear pulse that leaves a stored 1 cleared, at each constraint transition."""
    flop, vdd, timing = job.flop, job.flop.corner.vdd, job.flop.timing
    size = len(timing.constraints)
    lines = _opening(flop, job, {flop.clock: vdd * job.side[0], flop.data: vdd * job.side[1]}, timing.options, state)
    lines += search_declarations(f"p{index}_" for index in range(size))
    lines += ["let t_turn = 0", "let t_back = 0", "let v_low = 0", "let t_end = 0"]
    for index in range(size):
        times = pulse_plan(flop, index)
        lines += [f"echo point {index} 0"]
        lines += search_lines(f"p{index}_", (times["low"] * 1e-9, times["high"] * 1e-9), timing.steps,
                              lambda width, pushout, times=times: pulse_lines(flop, times, width))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

DECKS = {"table": table_deck, "clock": clock_deck, "data": data_deck, "constraint": constraint_deck,
         "leakage": leakage_deck, "clear": table_deck, "clearpin": clearpin_deck, "release": constraint_deck,
         "pulse": pulse_deck}


def _reader(job, text, log):
    printed, failed = spice.values(text), spice.failed_measures(text)

    def read(name, point=None):
        value = printed.get(name)
        if value is None:
            reason = "measure failed" if name in failed else "no value printed"
            raise RhbdError(f"{job.where(point)}: {reason} for {name}" + (f" (see {log})" if log else ""))
        if not math.isfinite(value):
            raise RhbdError(f"{job.where(point)}: {name} is {value}")
        return value
    return read


def table_results(job, text, log=None):
    flop, vdd, grid = job.flop, job.flop.corner.vdd, job.flop.grid
    read = _reader(job, text, log)
    rises = job.edge == "rise"
    _, begin, tag = _driven(job)
    final = vdd if rises else 0.0
    delay, transition, energy, capacitance = ([[None] * len(grid.loads) for _ in grid.transitions] for _ in range(4))
    for row, index_transition in enumerate(grid.transitions):
        for column, load in enumerate(grid.loads):
            point, prefix = (row, column), f"p{row}_{column}_"
            found = {quantity: read(prefix + quantity, point) for quantity in ("vend", "window")}
            if abs(found["vend"] - final) > 0.01 * vdd:
                raise RhbdError(f"{job.where(point)}: output {flop.output} is at {found['vend']:.4g} V at the end of "
                                f"the longest window ({found['window'] * 1e9:.4g} ns), not settled at {final:g} V")
            found.update({quantity: read(prefix + quantity, point) for quantity in _quantities(tag)})
            ramp, window = index_transition / RAMP_SHARE * 1e-9, found["window"]
            delay[row][column] = (found["t50"] - flop.timing.lead_ns * 1e-9 - ramp / 2) * 1e9
            transition[row][column] = abs(found["t80"] - found["t20"]) * 1e9

            # Supply currents are negative where a source delivers charge
            leakage = -vdd * (found["idd0"] + found["idd1"]) / 2
            load_charge = load * 1e-12 * vdd if rises else 0.0
            energy[row][column] = (vdd * (-found["qdd"] - load_charge) - leakage * window) * 1e12
            static = (found[f"i{tag}0"] + found[f"i{tag}1"]) / 2 * window
            charge = -(found[f"q{tag}"] - static)
            capacitance[row][column] = (-charge if begin else charge) / vdd * 1e12
    edge = job.edge
    return {f"cell_{edge}": delay, f"{edge}_transition": transition, f"{edge}_energy_pj": energy,
            "capacitance_pf": capacitance}


def clock_results(job, text, log=None):
    """{edge: [energy in pJ at each transition]} and the clock's capacitances, at the job's stored level."""
    flop, vdd, level = job.flop, job.flop.corner.vdd, job.level
    read = _reader(job, text, log)
    energy = {edge: [] for edge in EDGES}
    capacitance = {edge: [] for edge in EDGES}
    for row in range(len(flop.grid.transitions)):
        for edge in EDGES:
            prefix = f"c{row}_{edge}_"
            found = {name: read(prefix + name, (row, level)) for name in
                     ("qdd", "qclk", "idd0", "idd1", "iclk0", "iclk1", "vout", "window")}
            if abs(found["vout"] - vdd * level) > flop.timing.level * vdd:
                raise RhbdError(f"{job.where((row, level))}: output {flop.output} stands at {found['vout']:.4g} V "
                                f"after the clock {edge}, where it stores {level}")
            window = found["window"]
            leakage = -vdd * (found["idd0"] + found["idd1"]) / 2
            energy[edge].append((-vdd * found["qdd"] - leakage * window) * 1e12)
            static = (found["iclk0"] + found["iclk1"]) / 2 * window
            charge = -(found["qclk"] - static)
            capacitance[edge].append((charge if edge == "rise" else -charge) / vdd * 1e12)
    return {"energy": energy, "capacitance": capacitance}


def data_results(job, text, log=None):
    """The data input's rise and fall capacitance in pF, each the mean of both clock levels."""
    vdd = job.flop.corner.vdd
    read = _reader(job, text, log)
    found = {}
    for edge in EDGES:
        values = []
        for level in (0, 1):
            prefix = f"d{level}_{edge}_"
            window = read(prefix + "window")
            static = (read(prefix + "iin0") + read(prefix + "iin1")) / 2 * window
            charge = -(read(prefix + "qin") - static)
            values.append((charge if edge == "rise" else -charge) / vdd * 1e12)
        found[edge] = sum(values) / len(values)
        if not found[edge] > 0:
            raise RhbdError(f"{job.where()}: charge over swing gives {found[edge]:.4g} pF ({edge})")
    return {"rise_capacitance_pf": found["rise"], "fall_capacitance_pf": found["fall"]}


def leakage_results(job, text, log=None):
    """Power in pW of each stored level, the mean over the clock and data levels, from all sources.

    With a clear, the stored levels are those with the clear idle, and the cleared state follows."""
    flop, vdd = job.flop, job.flop.corner.vdd
    read = _reader(job, text, log)
    powers = {}
    for index, (clock, data, stored, clear) in enumerate(_segments(flop)):
        state = f"{flop.clock}={clock} {flop.data}={data} {flop.output}={stored}"
        state += "" if clear is None else f" {flop.clear}={clear}"
        volts = read(f"s{index}_vout")
        if abs(volts - vdd * stored) > flop.timing.level * vdd:
            raise RhbdError(f"{job.where()} in state {state}: output {flop.output} stands at {volts:.4g} V")
        power = -vdd * (read(f"s{index}_idd") + clock * read(f"s{index}_iclk") + data * read(f"s{index}_idata"))
        if clear is not None:
            power -= vdd * clear * read(f"s{index}_iclr")
        powers.setdefault((stored, clear), []).append(power * 1e12)
    listed = []
    for (stored, clear), values in powers.items():
        if clear is None:
            state, when = {flop.output: stored}, flop.output if stored else f"!{flop.output}"
        elif clear == flop.active:
            state, when = {flop.clear: clear, flop.output: stored}, flop.clear_function
        else:
            level = flop.clear if clear else f"!{flop.clear}"
            stands = flop.output if stored else f"!{flop.output}"
            state, when = {flop.clear: clear, flop.output: stored}, f"{level}&{stands}"
        listed.append({"state": state, "when": when, "power_pw": sum(values) / len(values) + 0.0,
                       "spread_pw": [min(values), max(values)]})
    return listed


def _passing_end(job, read, prefix, point, times, log):
    """The passing end in ns of one bisection, once both bracket ends and its width are judged."""
    if read(prefix + "okhigh", point) != 1:
        raise RhbdError(f"{job.where(point)}: the bracket's passing end ({read(prefix + 'high', point) * 1e9:.4g} ns) "
                        f"fails" + (f" (see {log})" if log else ""))
    if read(prefix + "oklow", point) != 0:
        raise RhbdError(f"{job.where(point)}: the bracket's failing end ({read(prefix + 'low', point) * 1e9:.4g} ns) "
                        f"passes" + (f" (see {log})" if log else ""))
    low, high = read(prefix + "low", point), read(prefix + "high", point)
    step = (times["high"] - times["low"]) * 1e-9 / 2 ** job.flop.timing.steps
    if not 0 < high - low <= step * (1 + 1e-6):
        raise RhbdError(f"{job.where(point)}: the search ended at {low * 1e9:.6g} to {high * 1e9:.6g} ns, "
                        f"not within its resolution of {step * 1e12:.4g} ps")
    return high * 1e9 + 0.0


def constraint_results(job, text, log=None):
    """rows[clock transition][data or clear transition] in ns, the passing end of each bisection."""
    timing = job.flop.timing
    read = _reader(job, text, log)
    size = len(timing.constraints)
    rows = [[None] * size for _ in range(size)]
    for row in range(size):
        for column in range(size):
            times = constraint_plan(job.flop, RACES[job.constraint], row, column)
            rows[row][column] = _passing_end(job, read, f"p{row}_{column}_", (row, column), times, log)
    return rows


def pulse_results(job, text, log=None):
    """[the least clear pulse in ns at each constraint transition], the passing end of each bisection."""
    read = _reader(job, text, log)
    return [_passing_end(job, read, f"p{index}_", (index, 0), pulse_plan(job.flop, index), log)
            for index in range(len(job.flop.timing.constraints))]


def clearpin_results(job, text, log=None):
    """The clear pin's energies in pJ at each transition and its capacitances in pF, each the mean
    of the four clock and data states, with the states' own energies beside them."""
    flop, vdd = job.flop, job.flop.corner.vdd
    read = _reader(job, text, log)
    states = [side for _, side in clear_sequence(flop)]
    edges = {"assert": ("rise" if flop.active else "fall", "asserted"),
             "release": ("fall" if flop.active else "rise", "released")}
    energy = {edge: [[None] * len(states) for _ in flop.grid.transitions] for edge in EDGES}
    capacitance = {edge: [None] * len(states) for edge in EDGES}
    row_cap = flop.grid.capacitance_point[0]
    for row in range(len(flop.grid.transitions)):
        for index, (clock, data) in enumerate(states):
            for name, (edge, done) in edges.items():
                prefix, point = f"c{row}_{index}_{name}_", (row, 0)
                found = {quantity: read(prefix + quantity, point) for quantity in CLEAR_PIN_QUANTITIES}
                if abs(found["vout"]) > flop.timing.level * vdd:
                    raise RhbdError(f"{job.where(point)}: output {flop.output} stands at {found['vout']:.4g} V after "
                                    f"{flop.clear} is {done} with {flop.clock}={clock} {flop.data}={data}, "
                                    f"where it holds 0")
                window = found["window"]
                leakage = -vdd * (found["idd0"] + found["idd1"]) / 2
                energy[edge][row][index] = (-vdd * found["qdd"] - leakage * window) * 1e12
                if row == row_cap:
                    static = (found["iclr0"] + found["iclr1"]) / 2 * window
                    charge = -(found["qclr"] - static)
                    capacitance[edge][index] = (charge if edge == "rise" else -charge) / vdd * 1e12
    found = {"states": [{flop.clock: clock, flop.data: data} for clock, data in states]}
    for edge in EDGES:
        value = sum(capacitance[edge]) / len(states)
        if not value > 0:
            raise RhbdError(f"{job.where()}: charge over swing gives {value:.4g} pF ({edge})")
        found[f"{edge}_capacitance_pf"] = value
        found[f"{edge}_energy_pj"] = [sum(values) / len(values) for values in energy[edge]]
        found[f"{edge}_energy_states_pj"] = energy[edge]
    return found


RESULTS = {"table": table_results, "clock": clock_results, "data": data_results, "constraint": constraint_results,
           "leakage": leakage_results, "clear": table_results, "clearpin": clearpin_results,
           "release": constraint_results, "pulse": pulse_results}


def locate(job):
    def place(lines):
        points = [line.split()[1:] for line in lines if POINT.match(line)]
        return job.where(tuple(map(int, points[-1]))) if points else None
    return place


def run(job, folder):
    if job.kind == "clear" and job.side is None:
        return run_clear(job, folder)
    folder = Path(folder) / job.stem
    state = held_state(job, folder) if job.held else None
    text = spice.run(DECKS[job.kind](job, state), folder, job.kind, job.where(), locate(job))
    return RESULTS[job.kind](job, text, folder / f"{job.kind}.log")


def slowest_side(delays):
    """The side state of the greatest delay; of equal ones, the first in SIDES."""
    if not delays:
        raise RhbdError("no side state to pick from")
    return max(delays, key=lambda side: (delays[side], -SIDES.index(side)))


def run_clear(job, folder):
    """The clear arc's tables in the side state whose delay at the grid's centre is the greatest.

    Each side state is first run at the centre point alone, from a held state of its own, and
    only the slowest is run over the whole grid."""
    flop, folder = job.flop, Path(folder) / job.stem
    row, column = flop.grid.centre
    probe = dataclasses.replace(flop, grid=Grid((flop.grid.transitions[row],), (flop.grid.loads[column],)))
    states, delays = {}, {}
    for side in SIDES:
        place = folder / dataclasses.replace(job, side=side).stem
        states[side] = held_state(dataclasses.replace(job, side=side), place)
        trial = dataclasses.replace(job, flop=probe, side=side)
        text = spice.run(table_deck(trial, states[side]), place, "clear", trial.where(), locate(trial))
        delays[side] = table_results(trial, text, place / "clear.log")["cell_fall"][0][0]
    side = slowest_side(delays)
    chosen = dataclasses.replace(job, side=side)
    text = spice.run(table_deck(chosen, states[side]), folder, "clear", chosen.where(), locate(chosen))
    found = table_results(chosen, text, folder / "clear.log")
    found["side"] = {flop.clock: side[0], flop.data: side[1]}
    found["centre_delays_ns"] = [{flop.clock: clock, flop.data: data, "delay_ns": delays[(clock, data)]}
                                 for clock, data in SIDES]
    return found


# ----------------------------------------------------------------------------
# Held state
# ----------------------------------------------------------------------------

STATE_FILE = "state.raw"


def state_deck(job):
    """The preset of a job's held state, saved over its last instants, once every node stands still."""
    flop, timing = job.flop, job.flop.timing
    stored, data = job.held
    clock_after, clear = job.standing
    clock_points, data_points = _preset(flop, stored, data, clock_after)
    stop = (_ready(flop) + timing.far_ns) * 1e-9
    options, step = (timing.options, 0.1e-9) if job.kind in ("constraint", "release", "pulse") else \
        (timing.table_options, timing.table_step_ns * 1e-9)
    inputs = {flop.clock: 0, flop.data: 0}
    if flop.clear:
        inputs[flop.clear] = flop.corner.vdd * clear
    lines = _opening(flop, job, inputs, options)
    lines += ["set filetype=ascii",
              f"alter @v{node(flop.clock)}[pwl] = {_pwl(clock_points)}",
              f"alter @v{node(flop.data)}[pwl] = {_pwl(data_points)}",
              f"tran 10p {stop:.9g} {stop - 5 * step:.9g} {step:.6g}",
              f"write {STATE_FILE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_state(job, folder):
    """{node vector: volts} of the flip-flop's own nodes and its output at the end of the job's preset.

    Every run of the job starts from these levels through .ic, so the preset's edges are
    simulated once and not again before each point."""
    where = f"{job.where()}, held state"
    folder = Path(folder)
    (folder / STATE_FILE).unlink(missing_ok=True)
    spice.run(state_deck(job), folder, "state", where)
    return held_nodes(job, spice.final_values(folder / STATE_FILE, where), where)


def held_nodes(job, found, where):
    """The voltages of a held state that .ic sets: the cell's own nodes and its output."""
    flop, vdd = job.flop, job.flop.corner.vdd
    output = f"v({node(flop.output)})"
    state = {name: value for name, value in found.items()
             if name == output or (name.startswith("v(xdut.") and "#" not in name)}
    if output not in state or len(state) < 2:
        raise RhbdError(f"{where}: the preset gives no voltage of {flop.output} or of the cell's nodes")
    stored = job.held[0]
    if abs(state[output] - vdd * stored) > flop.timing.level * vdd:
        raise RhbdError(f"{where}: output {flop.output} stands at {state[output]:.4g} V after the preset, "
                        f"where it stores {stored}")
    return state


def held_lines(state, width=6):
    """.ic lines that start every run from a held state."""
    items = [f"{name}={value:.9g}" for name, value in state.items()]
    return [(".ic " if index == 0 else "+ ") + " ".join(items[index:index + width])
            for index in range(0, len(items), width)]


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def _mean_clock(levels):
    """The clock's energies and capacitances, each the mean of both stored levels."""
    return {quantity: {edge: [sum(values) / len(values) for values in zip(*(level[quantity][edge] for level in levels))]
                       for edge in EDGES}
            for quantity in ("energy", "capacitance")}


def record(item, found):
    """The record of one flip-flop at one corner from the results of its jobs, keyed by job."""
    flop, corner, grid = item.flop, item.corner, item.grid
    results = {(job.kind, job.constraint, job.edge, job.level, job.side): value for job, value in found.items()}
    clock = _mean_clock([results[("clock", "", "", level, None)] for level in (0, 1)])
    arc = {"input": flop.clock, "output": flop.output, "type": "rising_edge", "sense": "non_unate"}
    for edge in EDGES:
        tables = results[("table", "", edge, None, None)]
        arc[f"cell_{edge}"] = tables[f"cell_{edge}"]
        arc[f"{edge}_transition"] = tables[f"{edge}_transition"]

        # The clock's own energy per rising edge is the clock pin's, so the arc holds only what the output adds
        own = clock["energy"]["rise"]
        arc[f"{edge}_energy_pj"] = [[value - own[row] for value in values]
                                    for row, values in enumerate(tables[f"{edge}_energy_pj"])]
    constraints = []
    for kind in KINDS:
        entry = {"pin": flop.data, "related": flop.clock, "type": f"{kind}_rising"}
        for edge in EDGES:
            entry[f"{edge}_constraint"] = results[("constraint", kind, edge, None, None)]
        constraints.append(entry)
    row = grid.capacitance_point[0]
    content = {
        "cell": flop.cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "index_transition_ns": list(grid.transitions), "index_load_pf": list(grid.loads),
        "constraint_transition_ns": list(flop.timing.constraints),
        "ff": {"clocked_on": flop.clock, "next_state": flop.data},
        "inputs": {
            flop.clock: {"clock": True, "rise_capacitance_pf": clock["capacitance"]["rise"][row],
                         "fall_capacitance_pf": clock["capacitance"]["fall"][row],
                         "rise_energy_pj": clock["energy"]["rise"], "fall_energy_pj": clock["energy"]["fall"]},
            flop.data: results[("data", "", "", None, None)],
        },
        "outputs": {flop.output: {"function": "IQ"}},
        "arcs": [arc],
        "constraints": constraints,
        "leakage": results[("leakage", "", "", None, None)],
        "setup_hold_definition": f"least time at which the output takes the data with at most "
                                 f"{flop.timing.pushout:.0%} more clock-to-output delay than with the data far away",
    }
    if flop.clear:
        _add_clear(content, flop, results)
    return content


def _add_clear(content, flop, results):
    """The clear pin, its arc to the output, recovery, removal and pulse width, added to a record."""
    timing = flop.timing
    release, asserted = ("rise", "fall") if flop.idle else ("fall", "rise")
    pin = results[("clearpin", "", "", None, None)]
    tables = results[("clear", "", "fall", None, None)]
    content["ff"]["clear"] = flop.clear_function
    content["inputs"][flop.clear] = {
        "clear": True,
        "rise_capacitance_pf": pin["rise_capacitance_pf"], "fall_capacitance_pf": pin["fall_capacitance_pf"],
        "rise_energy_pj": pin["rise_energy_pj"], "fall_energy_pj": pin["fall_energy_pj"],
        "energy_states": pin["states"], "rise_energy_states_pj": pin["rise_energy_states_pj"],
        "fall_energy_states_pj": pin["fall_energy_states_pj"]}

    # As on the clock arc, the clear pin's own energy is the pin's, so the arc holds what the output adds
    own = pin[f"{asserted}_energy_pj"]
    content["arcs"].append({
        "input": flop.clear, "output": flop.output, "type": "clear",
        "sense": "positive_unate" if flop.idle else "negative_unate",
        "side_state": tables["side"], "centre_delays_ns": tables["centre_delays_ns"],
        "cell_fall": tables["cell_fall"], "fall_transition": tables["fall_transition"],
        "fall_energy_pj": [[value - own[row] for value in values]
                           for row, values in enumerate(tables["fall_energy_pj"])]})
    for kind in RELEASES:
        content["constraints"].append({"pin": flop.clear, "related": flop.clock, "type": f"{kind}_rising",
                                       f"{release}_constraint": results[("release", kind, "", None, None)]})
    pulses = {side: results[("pulse", "", "", None, side)] for side in SIDES}
    content["constraints"].append({
        "pin": flop.clear, "related": flop.clear, "type": "min_pulse_width",
        f"{asserted}_constraint": [max(values) for values in zip(*pulses.values())],
        "states": [{flop.clock: clock, flop.data: data, "pulse_ns": pulses[(clock, data)]} for clock, data in SIDES]})
    content["recovery_removal_definition"] = (
        f"recovery: least time from the release of {flop.clear} to the clock edge at which the output takes "
        f"{flop.data} = 1 with at most {timing.pushout:.0%} more clock-to-output delay than with the release far "
        f"before; removal: least time from the clock edge to the release at which the output stays within "
        f"{timing.level:.0%} of the supply from 0 throughout")
    content["pulse_definition"] = (
        f"least {asserted}-going pulse of {flop.clear}, 50 % to 50 %, that leaves a stored 1 cleared, the output "
        f"within {timing.level:.0%} of the supply from 0 {timing.settle_ns:g} ns after the longest pulse ends; "
        f"the greatest over the four {flop.clock} and {flop.data} states")
