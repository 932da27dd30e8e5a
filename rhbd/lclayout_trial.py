# ----------------------------------------------------------------------------
# lclayout_trial.py  lclayout trial on INV_X1 and NAND2_X1
# ----------------------------------------------------------------------------
import argparse
import hashlib
import json
import os
import platform
import re
import shutil
import subprocess
import sys
from importlib import metadata
from pathlib import Path

from rhbd import ROOT, RhbdError
from rhbd import lclayout_tech
from rhbd import netlist as schematic
from rhbd import rules as rule_table

NETLISTS = {
    "INV_X1": """\
* INV_X1 for the lclayout trial
.subckt INV_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV_X1
""",
    "NAND2_X1": """\
* NAND2_X1 for the lclayout trial
.subckt NAND2_X1 A B Y VDD VSS
MN0 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends NAND2_X1
""",
}

# lccommon takes a device as NMOS only where its model name begins with n,
# and lclayout's own LVS pairs devices by class name with the classes NMOS
# and PMOS that it extracts. The kit models are renamed to exactly those.
LCLAYOUT_MODELS = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}
KIT_MODELS = {name: model for model, name in LCLAYOUT_MODELS.items()}

UNIT_WIDTHS = (0.48, 0.96)

# Placement candidates and routing iterations are bounded by count. The
# timeout guards the steps that lclayout bounds by nothing (well taps,
# minimum area solver), and a run that reaches it counts as failed.
PLACE_CANDIDATES = 10
ROUTE_ITERATIONS = 1000
TIMEOUT = 900

# lclayout has no seed option, and under a fixed hash seed its layout still
# changes from run to run with the memory layout of the process. Each run
# gets a fixed environment and no address randomisation (setarch -R), which
# makes it repeat.
HASH_SEED = "0"

ENVIRONMENT = {"PATH": "/usr/bin:/bin", "LC_ALL": "C", "PYTHONHASHSEED": HASH_SEED}

LOG_LINE = re.compile(r"^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d\s+(\S+)\s+(DEBUG|INFO|WARNING|ERROR|CRITICAL): (.*)$")
DRC_FAIL = re.compile(r"^KLayout: (\d+) of '")
TAP = "rhbd_tap"


# ----------------------------------------------------------------------------
# Model names
# ----------------------------------------------------------------------------

def statements(text):
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and joined and not joined[-1].lstrip().startswith("*"):
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    return joined


def rename_models(text, cell, names):
    lines, found, inside, devices = [], False, False, 0
    for line in statements(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue

        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif head.startswith("."):
            pass
        elif head[0] not in "mx":
            raise RhbdError(f"{cell}: element {words[0]} is not a transistor")
        else:
            positional = [index for index, word in enumerate(words) if index and "=" not in word]
            if len(positional) != 5:
                raise RhbdError(f"{cell}: device {words[0]}: expected four nets and a model")
            model = words[positional[4]]
            if model not in names:
                raise RhbdError(f"{cell}: device {words[0]}: unknown device model '{model}'")
            words[positional[4]] = names[model]
            if inside:
                devices += 1
            line = " ".join(words)
        lines.append(line)

    if not found:
        raise RhbdError(f"{cell}: netlist has no subcircuit {cell}")
    if not devices:
        raise RhbdError(f"{cell}: subcircuit {cell} holds no device")
    return "\n".join(lines) + "\n"


def to_lclayout(text, cell):
    return rename_models(text, cell, LCLAYOUT_MODELS)


def to_kit(text, cell):
    return rename_models(text, cell, KIT_MODELS)


# ----------------------------------------------------------------------------
# Template checks
# ----------------------------------------------------------------------------

def template_faults(gds, rules):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    unit = 1 / layout.dbu

    def region(name):
        number, datatype = lclayout_tech.KIT_LAYERS[name]
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    def band(x0, y0, x1, y1):
        return db.Region(db.Box(*(round(value * unit) for value in (x0, y0, x1, y1))))

    faults = []
    kit = set(lclayout_tech.KIT_LAYERS.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in kit and not cell.bbox_per_layer(index).empty():
            faults.append(f"layer {info.layer}/{info.datatype} is not a kit layer of the template")

    boundary = region("prBoundary")
    if boundary.is_empty():
        return faults + ["no prBoundary"]
    width, site = boundary.bbox().width() / unit, rules["site"]
    if abs(width / site["width"] - round(width / site["width"])) > 1e-6:
        faults.append(f"cell width {width:.3f} is not a multiple of {site['width']}")

    # gate poly and pads
    rings, zones = rules["rings"], rules["zones"]
    poly = region("GatPoly")
    crossing = poly & band(-1, rings["p_upper_y"][0], width + 1, rings["n_lower_y"][1])
    if not crossing.is_empty():
        faults.append(f"GatPoly crosses the ring band y {rings['p_upper_y'][0]}..{rings['n_lower_y'][1]} "
                      f"({crossing.count()} shapes)")

    pads = band(-1, zones["nmos_pad_y"][0], width + 1, zones["nmos_pad_y"][1])
    pads += band(-1, zones["pmos_pad_y"][0], width + 1, zones["pmos_pad_y"][1])
    for contact in region("Cont").interacting(poly).not_inside(pads).each():
        faults.append(f"gate contact at y {contact.bbox().center().y / unit:.3f} is off the pad rows")

    activ = region("Activ")
    inset = rings["side_inset"]
    for key in ("p_lower_y", "p_upper_y", "n_lower_y", "n_upper_y"):
        low, high = rings[key]
        if not (band(inset, low, width - inset, high) - activ).is_empty():
            faults.append(f"no guard ring Activ at y {low}..{high}")

    # device Activ inside the zones
    devices = activ.interacting(poly)
    first, last = zones["first_activ_x"], width - zones["first_activ_x"]
    allowed = band(first, zones["nmos_y"][0], last, zones["nmos_y"][1])
    allowed += band(first, zones["pmos_y"][0], last, zones["pmos_y"][1])
    for piece in devices.not_inside(allowed).each():
        box = piece.bbox()
        faults.append(f"device Activ outside the zones at x {box.left / unit:.3f}..{box.right / unit:.3f} "
                      f"y {box.bottom / unit:.3f}..{box.top / unit:.3f}")

    # signal pins on the Metal2 tracks
    pins = rules["pins"]
    rails = band(-1, rules["rails"]["vss_y"][0], width + 1, rules["rails"]["vss_y"][1])
    rails += band(-1, rules["rails"]["vdd_y"][0], width + 1, rules["rails"]["vdd_y"][1])
    for pin in (region("Metal1.pin") - rails).each():
        box = pin.bbox()
        centre = box.center().x / unit
        track = (centre - site["metal2_offset"]) / site["metal2_pitch"]
        if abs(track - round(track)) > 1e-6:
            faults.append(f"pin at x {centre:.3f} is off the Metal2 tracks")
        if min(box.width(), box.height()) / unit < pins["min_width"] - 1e-9:
            faults.append(f"pin at x {centre:.3f} is {min(box.width(), box.height()) / unit:.3f} wide")
        if max(box.width(), box.height()) / unit < pins["min_length"] - 1e-9:
            faults.append(f"pin at x {centre:.3f} is {max(box.width(), box.height()) / unit:.3f} long")

    # gate pitch and spacing
    contacts = region("Cont") & activ
    for low, high in (zones["nmos_y"], zones["pmos_y"]):
        gates = sorted((shape.bbox() for shape in (poly & band(0, low, width, high)).each()),
                       key=lambda box: box.left)
        for left, right in zip(gates, gates[1:]):
            if (contacts & band(left.right / unit, low, right.left / unit, high)).is_empty():
                name, measured = "gate_space_stacked", (right.left - left.right) / unit
            else:
                name, measured = "gate_pitch_contacted", (right.center().x - left.center().x) / unit
            if measured < rules.hard[name] - 1e-9:
                faults.append(f"gates at x {left.center().x / unit:.3f} and {right.center().x / unit:.3f} "
                              f"break {name} ({measured:.3f} < {rules.hard[name]})")
    return faults


# ----------------------------------------------------------------------------
# Kit DRC
# ----------------------------------------------------------------------------

def drc_counts(report, cells):
    try:
        data = json.loads(Path(report).read_text())
        items = data["checks"]["drc"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RhbdError(f"signoff report {report} has no drc result ({error})") from None

    counts = {cell: {} for cell in cells}
    seen = set()
    for item in items:
        name, status, text = item.get("name", ""), item.get("status"), item.get("text", "")
        cell, _, rule = name.partition("/")
        if cell not in counts:
            raise RhbdError(f"signoff report {report}: drc item '{name}' names no trial cell")
        match = DRC_FAIL.match(text)
        if rule and status == "fail" and match:
            counts[cell][rule] = counts[cell].get(rule, 0) + int(match.group(1))
        elif not rule and status == "pass" and text == "no violation":
            pass
        else:
            raise RhbdError(f"signoff report {report}: cannot read drc item '{name}': {status} {text}")
        seen.add(cell)

    missing = [cell for cell in cells if cell not in seen]
    if missing:
        raise RhbdError(f"signoff report {report}: no drc result for {', '.join(missing)}")
    return counts


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_drc(cell, folder, schematic_path, tap, name):
    command = shutil.which("signoff")
    if command is None:
        raise RhbdError("signoff is not on PATH")
    for path in (tap / "gds" / f"{TAP}.gds", tap / "lef" / f"{TAP}.lef", tap / "lef" / "rhbd_site.lef"):
        if not path.exists():
            raise RhbdError(f"tap view {path} not found")

    site = relative(tap / "lef" / "rhbd_site.lef")
    config = folder / f"{name}.toml"
    config.write_text(f"""\
include = "signoff/rhbd.limits.toml"

[library]
cells     = ["{cell}", "{TAP}"]
layout    = "{relative(folder)}/{{cell}}.gds"
schematic = "{relative(schematic_path)}"
lef       = ["{relative(folder)}/{{cell}}.lef", "{site}"]
tap       = "{TAP}"

[[cell]]
name      = "{TAP}"
layout    = "{relative(tap / 'gds' / f'{TAP}.gds')}"
schematic = "cells/{TAP}/{TAP}.spice"
lef       = ["{relative(tap / 'lef' / f'{TAP}.lef')}", "{site}"]
""")

    report = ROOT / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    result = subprocess.run([command, "run", relative(config), "--only", "drc"], cwd=ROOT,
                            capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    return f"signoff run {relative(config)} --only drc", drc_counts(report, [cell, TAP])


# ----------------------------------------------------------------------------
# lclayout runs
# ----------------------------------------------------------------------------

def log_message(line):
    match = LOG_LINE.match(line.strip())
    return f"{match.group(1)} {match.group(2)}: {match.group(3)}" if match else line.strip()


def error_lines(text):
    return [log_message(line) for line in text.splitlines()
            if (match := LOG_LINE.match(line.strip())) and match.group(2) in ("ERROR", "CRITICAL")]


def lvs_result(text):
    results = [match.group(3) for line in text.splitlines()
               if (match := LOG_LINE.match(line.strip())) and match.group(3).startswith("LVS result: ")]
    return results[-1].removeprefix("LVS result: ").lower() if results else "not reached"


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return log_message(lines[-1]) if lines else "no message"


def launcher():
    script = Path(sys.executable).parent / "lclayout"
    if not script.exists():
        raise RhbdError(f"lclayout is not installed beside {sys.executable}")
    fixed = ["setarch", platform.machine(), "-R"]
    try:
        probe = subprocess.run(fixed + ["true"], capture_output=True, text=True, env=ENVIRONMENT)
    except OSError as error:
        raise RhbdError(f"setarch cannot run ({error})") from None
    if probe.returncode != 0:
        raise RhbdError(f"setarch -R refused: {last_line(probe.stderr)}")
    return fixed + [str(script)]


def run_lclayout(cell, folder, tech, ignore_lvs):
    start = launcher()

    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / f"{cell}.sp"
    netlist.write_text(to_lclayout(NETLISTS[cell], cell))

    arguments = ["--cell", cell, "--netlist", netlist.name, "--tech", os.path.relpath(tech, folder),
                 "--output-dir", ".", "--debug-output-dir", ".",
                 "--place-max-candidates", str(PLACE_CANDIDATES), "--route-max-iter", str(ROUTE_ITERATIONS)]
    arguments += ["--ignore-lvs"] if ignore_lvs else []
    record = {"cell": cell, "ignore_lvs": ignore_lvs, "folder": relative(folder),
              "command": " ".join(start[:-1] + ["lclayout"] + arguments)}

    try:
        result = subprocess.run(start + arguments, capture_output=True, text=True, cwd=folder,
                                env=ENVIRONMENT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        output = (expired.stdout or b"").decode() + (expired.stderr or b"").decode()
        (folder / "lclayout.log").write_text(output)
        record.update(exit=None, gds=False, lvs=lvs_result(output), errors=error_lines(output),
                      error=f"no exit within {TIMEOUT} s, stopped by the trial")
        return record

    output = result.stdout + result.stderr
    (folder / "lclayout.log").write_text(output)
    gds = folder / f"{cell}.gds"
    record.update(exit=result.returncode, gds=gds.exists(), lvs=lvs_result(output),
                  errors=error_lines(output))
    if result.returncode != 0:
        record["error"] = last_line(result.stderr or result.stdout)
    elif not gds.exists():
        record["error"] = f"exit 0 and no {gds.name} written"
    return record


def layout_digest(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    digest = hashlib.sha1()
    for index in sorted(layout.layer_indexes(), key=lambda index: str(layout.get_info(index))):
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = sorted(str(shape.text) for shape in cell.shapes(index).each() if shape.is_text())
        digest.update(str(layout.get_info(index)).encode())
        digest.update(" ".join(sorted(str(polygon) for polygon in shapes.each()) + texts).encode())
    return digest.hexdigest()[:8]


def check_layout(record, rules, unit, tap):
    folder = ROOT / record["folder"]
    cell = record["cell"]

    # schematic for signoff, with the kit's model names again
    kit_netlist = folder / f"{cell}.spice"
    kit_netlist.write_text(to_kit((folder / f"{cell}.sp").read_text(), cell))
    devices = [[device.name, device.model] for device in schematic.read(kit_netlist, cell).devices]

    name = f"lclayout_trial_{cell.lower()}_{round(unit * 1000)}"
    command, counts = run_drc(cell, folder, kit_netlist, tap, name)
    return {"devices": devices, "template_faults": template_faults(folder / f"{cell}.gds", rules),
            "drc_command": command, "drc": counts[cell], "tap_drc": counts[TAP]}


def summary(record):
    head = f"{record['cell']} {record['unit_um']:.2f} um{', --ignore-lvs' if record['ignore_lvs'] else ''}"
    exit_text = "none" if record["exit"] is None else record["exit"]
    if not record["gds"]:
        return f"{head}: exit {exit_text}, LVS {record['lvs']}, no GDS: {record['error']}"
    if "check_error" in record:
        return f"{head}: exit {exit_text}, layout {record['layout']} not checked: {record['check_error']}"
    drc = ", ".join(f"{rule} {count}" for rule, count in sorted(record["drc"].items())) or "clean"
    tap = ", ".join(f"{rule} {count}" for rule, count in sorted(record["tap_drc"].items())) or "clean"
    return (f"{head}: exit {exit_text}, LVS {record['lvs']}, layout {record['layout']}, "
            f"{len(record['template_faults'])} template faults, DRC {drc}, {TAP} beside it {tap}")


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def version(package):
    try:
        return metadata.version(package)
    except metadata.PackageNotFoundError:
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.lclayout_trial")
    parser.add_argument("outdir", help="output folder")
    parser.add_argument("--unit", type=float, action="append", metavar="UM",
                        help="lclayout unit cell width in um, repeatable (default: 0.48 and 0.96)")
    parser.add_argument("--tap", metavar="DIR",
                        help="build folder holding gds/rhbd_tap.gds and lef/ (default: OUTDIR/tap)")
    args = parser.parse_args(argv)

    if version("lclayout") is None:
        print("lclayout_trial: lclayout is not installed for this Python", file=sys.stderr)
        return 2

    outdir = Path(args.outdir).resolve()
    tap = Path(args.tap).resolve() if args.tap else outdir / "tap"
    units = args.unit or list(UNIT_WIDTHS)
    records, failed = [], False
    try:
        rules = rule_table.load()
        techs = {}
        for unit in units:
            folder = outdir / f"unit_{round(unit * 1000)}"
            folder.mkdir(parents=True, exist_ok=True)
            techs[unit] = lclayout_tech.write(folder / "sg13g2_rhbd_tech.py", rules, unit)
    except (RhbdError, OSError) as error:
        print(f"lclayout_trial: {error}", file=sys.stderr)
        return 2

    for unit in units:
        for cell in NETLISTS:
            folder = techs[unit].parent / cell
            try:
                runs = [run_lclayout(cell, folder / "strict", techs[unit], ignore_lvs=False)]
                if not runs[0]["gds"]:
                    runs.append(run_lclayout(cell, folder / "ignore_lvs", techs[unit], ignore_lvs=True))
            except (RhbdError, OSError) as error:
                print(f"lclayout_trial: {cell} at {unit} um: {error}", file=sys.stderr)
                return 2

            for record in runs:
                record["unit_um"] = unit
                if record["gds"]:
                    try:
                        record["layout"] = layout_digest(ROOT / record["folder"] / f"{cell}.gds")
                        record.update(check_layout(record, rules, unit, tap))
                    except Exception as error:
                        record["check_error"] = f"{type(error).__name__}: {error}"
                        failed = True
                records.append(record)
                print(summary(record), flush=True)

    trial = {"commit": commit(), "lclayout": version("lclayout"), "klayout": version("klayout"),
             "place_candidates": PLACE_CANDIDATES, "route_iterations": ROUTE_ITERATIONS,
             "timeout_s": TIMEOUT, "environment": ENVIRONMENT, "runs": records}
    (outdir / "trial.json").write_text(json.dumps(trial, indent=2) + "\n")
    print(f"records in {relative(outdir / 'trial.json')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
