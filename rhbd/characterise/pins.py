# ----------------------------------------------------------------------------
# pins.py  input capacitance of a cell without arcs
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

from rhbd import RhbdError
from rhbd.characterise import spice
from rhbd.characterise.spice import node

FREQUENCY_HZ = 1e6   # small-signal frequency, far below any pole of a diode cell
POINTS       = 13    # bias points across the swing, both rails included


@dataclass(frozen=True)
class Swing:
    """One input swept across the swing, the other inputs held at 0."""
    cell: str
    corner: object
    netlist: str
    ports: tuple
    inputs: tuple
    pin: str

    @property
    def stem(self):
        return f"{self.pin}.capacitance"

    def where(self):
        return f"{self.cell} at {self.corner.name}, capacitance of {self.pin}"


def biases(vdd):
    return [vdd * index / (POINTS - 1) for index in range(POINTS)]


# A transient edge on the kit's diode models stops with 'timestep too small'
# on the diode's inner node, so the charge is taken from the small-signal
# capacitance instead, integrated over the swing.
def deck(job):
    corner, vdd = job.corner, job.corner.vdd
    pin = node(job.pin)
    lines = spice.header(corner, f"{job.stem} of {job.cell} at {corner.name}, written by rhbd.characterise")
    lines += spice.instance(job.cell, job.netlist, job.ports, corner)
    for other in job.inputs:
        if other != job.pin:
            lines.append(f"v{node(other)} {node(other)} 0 0")
    lines += [f"v{pin} {pin} 0 dc 0 ac 1", ".option klu", ".control"]
    for index, bias in enumerate(biases(vdd)):
        lines += [f"alter v{pin} dc = {bias:.9g}",
                  f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"let c{index} = -imag(i(v{pin})) / (2 * pi * {FREQUENCY_HZ:g})",
                  f"print c{index}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def results(job, text, log=None):
    """{rise_capacitance_pf, fall_capacitance_pf}: charge over swing, which a slow edge gives alike in both senses."""
    vdd, printed = job.corner.vdd, spice.values(text)
    values = []
    for index, bias in enumerate(biases(vdd)):
        value = printed.get(f"c{index}")
        if value is None or not math.isfinite(value):
            raise RhbdError(f"{job.where()}: no capacitance printed at {bias:.4g} V" + (f" (see {log})" if log else ""))
        if not value > 0:
            raise RhbdError(f"{job.where()}: capacitance at {bias:.4g} V is {value * 1e15:.4g} fF")
        values.append(value)
    step = vdd / (POINTS - 1)
    charge = sum((low + high) / 2 * step for low, high in zip(values, values[1:]))
    capacitance = charge / vdd * 1e12
    return {"rise_capacitance_pf": capacitance, "fall_capacitance_pf": capacitance}


def run(job, folder):
    folder = Path(folder) / job.stem
    text = spice.run(deck(job), folder, "capacitance", job.where())
    return results(job, text, folder / "capacitance.log")
