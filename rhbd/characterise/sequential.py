# ----------------------------------------------------------------------------
# sequential.py  ngspice characteriser of edge-triggered flip-flops
# ----------------------------------------------------------------------------
import math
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
    level: float          = 0.1      # share of vdd within which a settled output stands
    options: str          = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=1e-12 vntol=1e-7"
    table_options: str    = "klu method=gear reltol=1e-4 chgtol=1e-17 trtol=0.5 abstol=1e-12 vntol=1e-7"
    table_step_ns: float  = 0.1      # largest time step of the clock-to-output tables


@dataclass(frozen=True)
class Flop:
    """A flip-flop with one clock, one data input and one output, each named by its netlist."""
    cell: str
    corner: object
    netlist: str
    ports: tuple
    clock: str
    data: str
    output: str
    grid: Grid = Grid()
    timing: Timing = field(default_factory=Timing)

    def where(self, what=None):
        return f"{self.cell} at {self.corner.name}" + (f", {what}" if what else "")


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
    kind: str       # table, clock, data, constraint, leakage
    edge: str = ""  # output edge of a table, data edge of a constraint
    constraint: str = ""
    level: int = None  # stored level of a clock job

    @property
    def stem(self):
        level = "" if self.level is None else str(self.level)
        return "-".join(part for part in (self.kind, self.constraint, self.edge, level) if part)

    @property
    def held(self):
        """(stored level, data level) of the state that every run of the deck starts from, or None."""
        if self.kind == "table":
            return (0, 1) if self.edge == "rise" else (1, 0)
        if self.kind == "clock":
            return self.level, self.level
        if self.kind == "constraint":
            return constraint_levels(self.constraint, self.edge)[:2]
        return None

    def where(self, point=None):
        text = {"table": f"arc {self.flop.clock} to {self.flop.output} ({self.edge})",
                "clock": f"pin {self.flop.clock} with no data change, {self.flop.output} at {self.level}",
                "data": f"pin {self.flop.data}",
                "constraint": f"{self.constraint} of {self.flop.data} ({self.edge})",
                "leakage": "leakage"}[self.kind]
        if point is not None:
            row, column = point
            if self.kind == "constraint":
                timing = self.flop.timing
                text += (f", point {self.flop.clock} transition {timing.constraints[row]} ns, "
                         f"{self.flop.data} transition {timing.constraints[column]} ns")
            elif self.kind == "table":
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
    for role, pin in (("clocked_on", cell.clocked_on), ("next_state", cell.next_state)):
        if not isinstance(pin, str) or pin not in signals:
            raise RhbdError(f"{where}: {role} '{pin}' is no port of {cell.netlist}")
    if cell.clocked_on == cell.next_state:
        raise RhbdError(f"{where}: clocked_on and next_state are both {cell.clocked_on}")
    outputs = [port for port in signals if port not in (cell.clocked_on, cell.next_state)]
    if len(outputs) != 1:
        raise RhbdError(f"{where}: expected one output besides {cell.clocked_on} and {cell.next_state}, "
                        f"found {', '.join(outputs) or 'none'}")
    for index in timing.constraints:
        if index not in grid.transitions:
            raise RhbdError(f"{where}: constraint transition {index} ns is not on the library's transition index")

    flop = Flop(cell.name, corner, str(Path(cell.netlist).resolve()), tuple(ports), cell.clocked_on,
                cell.next_state, outputs[0], grid, timing)
    jobs = [Job(flop, "table", edge) for edge in EDGES]
    jobs += [Job(flop, "clock", level=level) for level in (0, 1)]
    jobs += [Job(flop, "data"), Job(flop, "leakage")]
    jobs += [Job(flop, "constraint", edge, kind) for kind in KINDS for edge in EDGES]
    folder = Path(build) / "char" / corner.name / "runs" / cell.name
    return Plan(cell, corner, flop, jobs, folder, grid)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def _opening(flop, job, inputs, options, state=None):
    corner = flop.corner
    lines = spice.header(corner, f"{job.stem} of {flop.cell} at {corner.name}, written by rhbd.characterise")
    lines += spice.instance(flop.cell, flop.netlist, flop.ports, corner)
    lines += [f"v{node(pin)} {node(pin)} 0 {level:g}" for pin, level in inputs.items()]
    lines += [f"cload_{node(flop.output)} {node(flop.output)} 0 {min(flop.grid.loads)}p"]
    lines += held_lines(state) if state else []
    lines += [f".option {options}", ".control"]
    return lines


def _preset(flop, stored, data_after):
    """Edges that store a level and then set the data input: (clock points, data points), in seconds.

    The DC operating point leaves the slave latch undecided, so every run first stores its level."""
    vdd, timing = flop.corner.vdd, flop.timing
    rise, fall, change = (value * 1e-9 for value in timing.preset_ns)
    edge = timing.edge_ns * 1e-9
    clock = [(0, 0), (rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0)]
    data = [(0, vdd * stored), (change, vdd * stored), (change + edge, vdd * data_after)]
    return clock, data


def table_deck(job, state=None):
    """Clock-to-output delay, transition and energy over the grid, each point from the held state."""
    flop, vdd, grid = job.flop, job.flop.corner.vdd, job.flop.grid
    rises = job.edge == "rise"
    output, clock = node(flop.output), node(flop.clock)
    final = vdd if rises else 0.0
    start = flop.timing.lead_ns
    lines = _opening(flop, job, {flop.clock: 0, flop.data: vdd * job.held[1]}, flop.timing.table_options, state)
    for row, transition in enumerate(grid.transitions):
        ramp = transition / RAMP_SHARE
        for column, load in enumerate(grid.loads):
            prefix = f"p{row}_{column}_"
            edge = [(0, 0), (start * 1e-9, 0), ((start + ramp) * 1e-9, vdd)]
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
                    f"meas tran m_qclk integ i(v{clock}) from={start * 1e-9:.9g} to={stop:.9g}",
                    f"meas tran m_idd0 find i(vvdd) at={start * 1e-9:.9g}",
                    f"meas tran m_iclk0 find i(v{clock}) at={start * 1e-9:.9g}",
                    f"let m_vend = v({output})[length(time)-1]",
                    "let m_idd1 = i(vvdd)[length(time)-1]",
                    f"let m_iclk1 = i(v{clock})[length(time)-1]",
                    f"let m_window = time[length(time)-1] - {start * 1e-9:.9g}")]
            lines += ["  " * depth + "end" for depth in reversed(range(len(windows) - 1))]
            for quantity in QUANTITIES:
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


def leakage_deck(job, state=None):
    flop, vdd, timing = job.flop, job.flop.corner.vdd, job.flop.timing
    edge, length = timing.edge_ns * 1e-9, timing.segment_ns * 1e-9
    clock_points, data_points = _preset(flop, 0, 0)
    begin = _ready(flop) * 1e-9
    for index, (clock, data, _) in enumerate(leakage_states(flop)):
        at = begin + index * length
        clock_points += [(at, clock_points[-1][1]), (at + edge, vdd * clock)]
        data_points += [(at, data_points[-1][1]), (at + edge, vdd * data)]
    stop = begin + len(leakage_states(flop)) * length + 1e-11
    lines = _opening(flop, job, {flop.clock: 0, flop.data: 0}, "klu method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15")
    lines += [f"alter @v{node(flop.clock)}[pwl] = {_pwl(clock_points)}",
              f"alter @v{node(flop.data)}[pwl] = {_pwl(data_points)}",
              f"tran 10p {stop:.9g} 0 {length / 20:.6g}"]
    for index in range(len(leakage_states(flop))):
        end = begin + (index + 1) * length
        prefix = f"s{index}_"
        lines += [f"meas tran {prefix}idd avg i(vvdd) from={end - 1e-9:.9g} to={end:.9g}",
                  f"meas tran {prefix}iclk avg i(v{node(flop.clock)}) from={end - 1e-9:.9g} to={end:.9g}",
                  f"meas tran {prefix}idata avg i(v{node(flop.data)}) from={end - 1e-9:.9g} to={end:.9g}",
                  f"meas tran {prefix}vout find v({node(flop.output)}) at={end:.9g}"]
        lines += [f"print {prefix}{name}" for name in ("idd", "iclk", "idata", "vout")]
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
    """Setup or hold of one data edge at each point.

    A run passes where the output ends within the level share of its due rail and its
    delay from the clock's 50 % point is at most (1 + pushout) times that at the passing
    bracket end, which serves as the reference. Setup and hold change little more than
    additively over the grid, so each point past the first row and column is searched from
    the guess that its three earlier neighbours give."""
    flop, vdd, timing = job.flop, job.flop.corner.vdd, job.flop.timing
    kind, edge = job.constraint, job.edge
    stored, before, result = constraint_levels(kind, edge)
    after = 1 if edge == "rise" else 0
    output, data = node(flop.output), node(flop.data)
    crossing = "rise" if result else "fall"
    size = len(timing.constraints)
    points = [(row, column) for row in range(size) for column in range(size)]
    lines = _opening(flop, job, {flop.clock: 0, flop.data: vdd * before}, timing.options, state)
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
                    f"tran 10p {stop:.9g} 0 100p",
                    "let m_t = -1",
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


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

DECKS = {"table": table_deck, "clock": clock_deck, "data": data_deck, "constraint": constraint_deck,
         "leakage": leakage_deck}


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
    final = vdd if rises else 0.0
    delay, transition, energy, capacitance = ([[None] * len(grid.loads) for _ in grid.transitions] for _ in range(4))
    for row, index_transition in enumerate(grid.transitions):
        for column, load in enumerate(grid.loads):
            point, prefix = (row, column), f"p{row}_{column}_"
            found = {quantity: read(prefix + quantity, point) for quantity in ("vend", "window")}
            if abs(found["vend"] - final) > 0.01 * vdd:
                raise RhbdError(f"{job.where(point)}: output {flop.output} is at {found['vend']:.4g} V at the end of "
                                f"the longest window ({found['window'] * 1e9:.4g} ns), not settled at {final:g} V")
            found.update({quantity: read(prefix + quantity, point) for quantity in QUANTITIES})
            ramp, window = index_transition / RAMP_SHARE * 1e-9, found["window"]
            delay[row][column] = (found["t50"] - flop.timing.lead_ns * 1e-9 - ramp / 2) * 1e9
            transition[row][column] = abs(found["t80"] - found["t20"]) * 1e9

            # Supply currents are negative where a source delivers charge
            leakage = -vdd * (found["idd0"] + found["idd1"]) / 2
            load_charge = load * 1e-12 * vdd if rises else 0.0
            energy[row][column] = (vdd * (-found["qdd"] - load_charge) - leakage * window) * 1e12
            static = (found["iclk0"] + found["iclk1"]) / 2 * window
            capacitance[row][column] = -(found["qclk"] - static) / vdd * 1e12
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
    """Power in pW of each stored level, the mean over the clock and data levels, from all sources."""
    flop, vdd = job.flop, job.flop.corner.vdd
    read = _reader(job, text, log)
    powers = {0: [], 1: []}
    for index, (clock, data, stored) in enumerate(leakage_states(flop)):
        state = f"{flop.clock}={clock} {flop.data}={data} {flop.output}={stored}"
        volts = read(f"s{index}_vout")
        if abs(volts - vdd * stored) > flop.timing.level * vdd:
            raise RhbdError(f"{job.where()} in state {state}: output {flop.output} stands at {volts:.4g} V")
        power = -vdd * (read(f"s{index}_idd") + clock * read(f"s{index}_iclk") + data * read(f"s{index}_idata"))
        powers[stored].append(power * 1e12)
    listed = []
    for stored in (0, 1):
        listed.append({"state": {flop.output: stored}, "when": flop.output if stored else f"!{flop.output}",
                       "power_pw": sum(powers[stored]) / len(powers[stored]) + 0.0,
                       "spread_pw": [min(powers[stored]), max(powers[stored])]})
    return listed


def constraint_results(job, text, log=None):
    """rows[clock transition][data transition] in ns, the passing end of each bisection."""
    timing = job.flop.timing
    read = _reader(job, text, log)
    size = len(timing.constraints)
    rows = [[None] * size for _ in range(size)]
    for row in range(size):
        for column in range(size):
            prefix, point = f"p{row}_{column}_", (row, column)
            if read(prefix + "okhigh", point) != 1:
                raise RhbdError(f"{job.where(point)}: the bracket's passing end ({read(prefix + 'high', point) * 1e9:.4g} ns) "
                                f"fails" + (f" (see {log})" if log else ""))
            if read(prefix + "oklow", point) != 0:
                raise RhbdError(f"{job.where(point)}: the bracket's failing end ({read(prefix + 'low', point) * 1e9:.4g} ns) "
                                f"passes" + (f" (see {log})" if log else ""))
            low, high = read(prefix + "low", point), read(prefix + "high", point)
            times = constraint_plan(job.flop, job.constraint, row, column)
            step = (times["high"] - times["low"]) * 1e-9 / 2 ** timing.steps
            if not 0 < high - low <= step * (1 + 1e-6):
                raise RhbdError(f"{job.where(point)}: the search ended at {low * 1e9:.6g} to {high * 1e9:.6g} ns, "
                                f"not within its resolution of {step * 1e12:.4g} ps")
            rows[row][column] = high * 1e9 + 0.0
    return rows


RESULTS = {"table": table_results, "clock": clock_results, "data": data_results, "constraint": constraint_results,
           "leakage": leakage_results}


def locate(job):
    def place(lines):
        points = [line.split()[1:] for line in lines if POINT.match(line)]
        return job.where(tuple(map(int, points[-1]))) if points else None
    return place


def run(job, folder):
    folder = Path(folder) / job.stem
    state = held_state(job, folder) if job.held else None
    text = spice.run(DECKS[job.kind](job, state), folder, job.kind, job.where(), locate(job))
    return RESULTS[job.kind](job, text, folder / f"{job.kind}.log")


# ----------------------------------------------------------------------------
# Held state
# ----------------------------------------------------------------------------

STATE_FILE = "state.raw"


def state_deck(job):
    """The preset of a job's held state, saved over its last instants, once every node stands still."""
    flop, timing = job.flop, job.flop.timing
    stored, data = job.held
    clock_points, data_points = _preset(flop, stored, data)
    stop = (_ready(flop) + timing.far_ns) * 1e-9
    options, step = (timing.options, 0.1e-9) if job.kind == "constraint" else \
        (timing.table_options, timing.table_step_ns * 1e-9)
    lines = _opening(flop, job, {flop.clock: 0, flop.data: 0}, options)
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
    results = {(job.kind, job.constraint, job.edge, job.level): value for job, value in found.items()}
    clock = _mean_clock([results[("clock", "", "", level)] for level in (0, 1)])
    arc = {"input": flop.clock, "output": flop.output, "type": "rising_edge", "sense": "non_unate"}
    for edge in EDGES:
        tables = results[("table", "", edge, None)]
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
            entry[f"{edge}_constraint"] = results[("constraint", kind, edge, None)]
        constraints.append(entry)
    row = grid.capacitance_point[0]
    return {
        "cell": flop.cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "index_transition_ns": list(grid.transitions), "index_load_pf": list(grid.loads),
        "constraint_transition_ns": list(flop.timing.constraints),
        "ff": {"clocked_on": flop.clock, "next_state": flop.data},
        "inputs": {
            flop.clock: {"clock": True, "rise_capacitance_pf": clock["capacitance"]["rise"][row],
                         "fall_capacitance_pf": clock["capacitance"]["fall"][row],
                         "rise_energy_pj": clock["energy"]["rise"], "fall_energy_pj": clock["energy"]["fall"]},
            flop.data: results[("data", "", "", None)],
        },
        "outputs": {flop.output: {"function": "IQ"}},
        "arcs": [arc],
        "constraints": constraints,
        "leakage": results[("leakage", "", "", None)],
        "setup_hold_definition": f"least time at which the output takes the data with at most "
                                 f"{flop.timing.pushout:.0%} more clock-to-output delay than with the data far away",
    }
