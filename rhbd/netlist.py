# ----------------------------------------------------------------------------
# netlist.py  schematic reader for cell netlists
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from rhbd import RhbdError

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# The kit's antenna diodes, written anode first, are admitted in the diode
# cell alone, so that no logic cell hides a diode on a signal net.
DIODES      = {"dantenna": "ndiode", "dpantenna": "pdiode"}
DIODE_CELLS = ("rhbd_antenna",)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.I)


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float

    @property
    def diffusion(self):
        return (self.source, self.drain)


@dataclass
class Diode:
    name: str
    kind: str
    model: str
    anode: str
    cathode: str
    width: float
    length: float

    @property
    def signal(self):
        """The net on the diffusion that the diode draws, the other end being the well or substrate."""
        return self.cathode if self.kind == "ndiode" else self.anode


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    diodes: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        for diode in self.diodes:
            found.update((diode.anode, diode.cathode))
        return found


def value(text, cell, item):
    match = NUMBER.match(text.strip())
    if not match:
        raise RhbdError(f"{cell}: {item}: cannot read the value '{text}'")
    number, unit = match.groups()
    return float(number) * UNITS.get((unit or "").lower(), 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise RhbdError(f"{cell}: schematic {path} not found") from None

    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise RhbdError(f"{cell}: schematic {path}: .subckt without a name")
            if words[1] == cell:
                current = Subckt(cell, words[2:])
            continue
        if head == ".ends":
            if current is not None:
                break
            continue
        if current is None or head.startswith("."):
            continue
        if head[0] not in "xm":
            raise RhbdError(f"{cell}: schematic {path}: element {words[0]} is not a transistor")
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        positional = [w for w in words[1:] if "=" not in w]
        if positional and positional[-1] in DIODES:
            current.diodes.append(_diode(words[0], positional, params, cell, path))
            continue
        if len(positional) != 5:
            raise RhbdError(f"{cell}: device {words[0]}: expected four nets and a model")
        drain, gate, source, body, model = positional
        if model not in MODELS:
            raise RhbdError(f"{cell}: device {words[0]}: unknown device model '{model}'")
        for key in ("w", "l"):
            if key not in params:
                raise RhbdError(f"{cell}: device {words[0]}: missing {key}=")
        for key in ("ng", "m"):
            if key in params and value(params[key], cell, f"device {words[0]} {key}") != 1:
                raise RhbdError(f"{cell}: device {words[0]}: {key} other than 1 is drawn as "
                                "separate devices")
        current.devices.append(Device(
            name=words[0], kind=MODELS[model], model=model, drain=drain, gate=gate,
            source=source, body=body,
            width=value(params["w"], cell, f"device {words[0]} w") * 1e6,
            length=value(params["l"], cell, f"device {words[0]} l") * 1e6))

    if current is None:
        raise RhbdError(f"{cell}: schematic {path} has no subcircuit {cell}")
    names = [device.name for device in current.devices + current.diodes]
    if len(set(names)) != len(names):
        raise RhbdError(f"{cell}: schematic {path} repeats a device name")
    return current


def _diode(name, positional, params, cell, path):
    model = positional[-1]
    if cell not in DIODE_CELLS:
        raise RhbdError(f"{cell}: device {name}: the diode model '{model}' is admitted only in "
                        f"{', '.join(DIODE_CELLS)}")
    if len(positional) != 3:
        raise RhbdError(f"{cell}: device {name}: expected an anode, a cathode and a model")
    for key in ("w", "l"):
        if key not in params:
            raise RhbdError(f"{cell}: device {name}: missing {key}=")
    if "m" in params and value(params["m"], cell, f"device {name} m") != 1:
        raise RhbdError(f"{cell}: device {name}: m other than 1 is drawn as separate diodes")
    anode, cathode = positional[:2]
    return Diode(name=name, kind=DIODES[model], model=model, anode=anode, cathode=cathode,
                 width=value(params["w"], cell, f"device {name} w") * 1e6,
                 length=value(params["l"], cell, f"device {name} l") * 1e6)
