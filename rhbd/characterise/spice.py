# ----------------------------------------------------------------------------
# spice.py  ngspice decks, runs and printed values
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from rhbd import RhbdError, kit_dir, rules

SUPPLIES = ("VDD", "VSS")

# Model libraries in the order of signoff's own decks, so that both simulations agree
MODEL_SECTIONS = (
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
    ("cornerDIO.lib",   "dio_{diode}"),
)

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!", re.I)
ERROR = re.compile(r"^\s*(error\b(?!\s*=)(?!:\s*(measure|rhs\b))|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|unknown model type|"
                   r"unable to (find|open)|could not find|can't find model|undefined parameter|"
                   r"too (few|many) parameters",
                   re.I)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# ----------------------------------------------------------------------------
# Corners and netlists
# ----------------------------------------------------------------------------

def corners(path=rules.LIMITS):
    """The [[corner]] tables of the locked limits file, in their order."""
    table = rules._read_toml(path, "locked limits")
    found = []
    for entry in table.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str) or not isinstance(entry.get("process"), str):
            raise RhbdError(f"locked limits: {path} has a corner without a name or process")
        for key in ("vdd", "temp"):
            if not isinstance(entry.get(key), (int, float)) or isinstance(entry.get(key), bool):
                raise RhbdError(f"locked limits: corner {name} in {path} has no numeric {key}")
        found.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise RhbdError(f"locked limits: {path} has no [[corner]]")
    return found


def joined(text):
    """The lines of a netlist with every '+' continuation joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def subckt_ports(path, cell, where=None):
    """The ports of .subckt CELL in a netlist, in their order."""
    path, where = Path(path), where or cell
    try:
        text = path.read_text()
    except OSError:
        raise RhbdError(f"{where}: netlist {path} not found") from None
    for line in joined(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(port.lower() for port in ports)) != len(ports):
                raise RhbdError(f"{where}: netlist {path} names a port twice")
            return ports
    raise RhbdError(f"{where}: netlist {path} has no .subckt {cell}")


def node(pin):
    return pin.lower()


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(corner, title):
    models = kit_dir() / "libs.tech" / "ngspice" / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    lines = [f"* {title}"]
    for name, section in MODEL_SECTIONS:
        lines.append(f".lib {models / name} {section.format(process=corner.process, diode=diode)}")
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return lines


def corner_from(environment, name):
    """(corner, model lines) of a bench: signoff's own under $SIGNOFF_HEADER, else a corner of
    the locked limits file (tt when name is not given)."""
    if environment.get("SIGNOFF_HEADER"):
        if name:
            raise RhbdError("--corner cannot be given under signoff, which sets the corner")
        values = {}
        for key in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
            try:
                values[key] = float(environment.get(key, ""))
            except ValueError:
                values[key] = math.nan
            if not math.isfinite(values[key]):
                raise RhbdError(f"{key} is '{environment.get(key, '')}', not a number") from None
        included = Path(environment["SIGNOFF_HEADER"])
        if not included.is_file():
            raise RhbdError(f"signoff header {included} not found")
        corner = Corner(environment.get("SIGNOFF_CORNER") or "signoff", environment.get("SIGNOFF_PROCESS", ""),
                        values["SIGNOFF_VDD"], values["SIGNOFF_TEMP"])
        return corner, ["* signoff models and corner", f'.include "{included.resolve()}"']

    known = {corner.name: corner for corner in corners()}
    name = name or "tt"
    if name not in known:
        raise RhbdError(f"corner {name} is not in the locked limits file (corners: {', '.join(known)})")
    corner = known[name]
    return corner, header(corner, f"models at {name}")[1:]


def instance(cell, netlist, ports, corner):
    return [f'.include "{Path(netlist).resolve()}"',
            f"xdut {' '.join(node(port) for port in ports)} {cell}",
            f"vvdd vdd 0 {corner.vdd:g}",
            "vvss vss 0 0"]


def spiceinit(folder):
    """The start-up file of every run: one thread and the kit's OSDI devices."""
    osdi = sorted((kit_dir() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise RhbdError(f"no OSDI models under {kit_dir() / 'libs.tech/ngspice/osdi'}")
    lines = ["* ngspice start-up file, written by rhbd.characterise", "set num_threads=1", "set ng_nomodcheck",
             "set numdgt=12", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, folder, stem, where, locate=None):
    """Run one deck in its own folder and return its log. Any ngspice error raises, named
    by where, or by locate(the log's lines up to the error) where that gives a place."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    for tool in ("ngspice", "stdbuf"):
        if not shutil.which(tool, path=environment.get("PATH")):
            raise RhbdError(f"{where}: {tool} is not on PATH")

    # Line buffering keeps a message on stderr from landing inside a printed value
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = folder / f"{stem}.log"
    log.write_text(done.stdout)
    lines = done.stdout.splitlines()
    errors = [index for index, line in enumerate(lines) if ERROR.search(line)]
    if errors:
        place = (locate(lines[:errors[0]]) if locate else None) or where
        raise RhbdError(f"{place}: ngspice error '{lines[errors[0]].strip()}' (see {log})")
    if done.returncode != 0:
        raise RhbdError(f"{where}: ngspice exit code {done.returncode} (see {log})")
    return done.stdout


def failed_measures(text):
    return [match[1].lower() for match in map(FAILED.match, text.splitlines()) if match]


def values(text):
    """{name in lower case: value} of the 'name = value' lines that print writes; the last one counts."""
    found = {}
    for match in map(VALUE.match, text.splitlines()):
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def final_values(path, where):
    """{vector name: value} at the last point of an ASCII raw file of one real analysis."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise RhbdError(f"{where}: waveform file {path} not found") from None
    head, marker, body = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    if not marker or not count or not points or not re.search(r"^Flags:\s*real\s*$", head, re.M):
        raise RhbdError(f"{where}: {path} is not an ASCII raw file of a real analysis")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"^\s+(\d+)\s+(\S+)\s+\S+\s*$", head.partition("\nVariables:\n")[2], re.M)
    if [int(index) for index, _ in names] != list(range(count)) or points < 1:
        raise RhbdError(f"{where}: {path} lists {len(names)} of {count} variables, or no point")
    words = body.split()
    if len(words) != points * (count + 1) or words[-count - 1] != str(points - 1):
        raise RhbdError(f"{where}: {path} holds {len(words)} words, not {points} points of {count} values")
    try:
        values = [float(word) for word in words[-count:]]
    except ValueError:
        raise RhbdError(f"{where}: {path} holds a value that is not a number") from None
    if not all(map(math.isfinite, values)):
        raise RhbdError(f"{where}: {path} holds a value that is not finite")
    return {name: value for (_, name), value in zip(names, values)}
