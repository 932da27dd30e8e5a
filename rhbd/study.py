# ----------------------------------------------------------------------------
# study.py  tables of the SEU study report
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

from rhbd import ROOT, RhbdError

CELLS     = ("rhbd_dffdice_x1", "rhbd_dffdicecom_x1")
CORNERS   = ("tt", "ss")
SPACING   = "seu_spacing.rst"
SCREEN    = "seu_screen.rst"
RUN       = ".. |spacing_run| replace::"
SCREEN_RUN = ".. |screen_run| replace::"
AGREEMENT = 0.02   # um, the generator's route grid
SCREEN_FIELDS = ("corner", "cell", "kind", "node", "sense", "stored", "clock", "data", "fall_after_ns",
                 "charge_fc", "upset", "settle_ns", "q_wrong_ns")

SCREEN_HEAD = """.. ----------------------------------------------------------------------------
.. seu_screen.rst  written by `make study` (rhbd/study.py)
.. ----------------------------------------------------------------------------
.. Do not edit: build/study/screen_CORNER.csv, written by rhbd.seu, is the source.
"""

HEAD = """.. ----------------------------------------------------------------------------
.. seu_spacing.rst  written by `make study` (rhbd/study.py)
.. ----------------------------------------------------------------------------
.. Do not edit: build/study/spacing_CELL.csv, written by rhbd.spacing from the GDS, is the source.
"""


def read_spacing(path, cell):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError:
        raise RhbdError(f"{cell}: spacing table {path} not found") from None
    if not records:
        raise RhbdError(f"{cell}: spacing table {path} is empty")
    found = {"pair": {}, "neighbour": {}}
    for number, record in enumerate(records, 2):
        try:
            kind, um = record["kind"], float(record["um"])
            key = (record["first"], record["second"], record["first_type"], record["second_type"])
        except (KeyError, TypeError, ValueError):
            raise RhbdError(f"{cell}: line {number} of {path} is garbled") from None
        if record["cell"] != cell or kind not in found or not um >= 0:
            raise RhbdError(f"{cell}: line {number} of {path} is garbled")
        found[kind][key] = um
    if not found["pair"] or not found["neighbour"]:
        raise RhbdError(f"{cell}: {path} lacks the pairs or the neighbours")
    return found


def read_record(path, cell):
    try:
        data = json.loads(Path(path).read_text())
        spacing = data["spacing"]
        pairs = {(entry["pair"][0], entry["pair"][1], kind, kind): entry[f"{kind}_um"]
                 for entry in spacing["pairs"] for kind in ("nmos", "pmos") if entry[f"{kind}_um"] is not None}
        neighbours = {(entry["nmos"], entry["pmos"], "nmos", "pmos"): entry["um"] for entry in spacing["neighbours"]}
    except OSError:
        raise RhbdError(f"{cell}: device record {path} not found") from None
    except (ValueError, KeyError, TypeError, IndexError):
        raise RhbdError(f"{cell}: device record {path} has no readable spacing") from None
    return {"pair": pairs, "neighbour": neighbours}


def agreement(cell, measured, record):
    """The largest difference in um between the GDS and the device record; more than the grid fails."""
    worst = 0.0
    for kind in ("pair", "neighbour"):
        if set(measured[kind]) != set(record[kind]):
            raise RhbdError(f"{cell}: the GDS and the device record list different {kind}s")
        for key, um in measured[kind].items():
            difference = abs(um - record[kind][key])
            if difference > AGREEMENT + 1e-9:
                raise RhbdError(f"{cell}: {kind} {key[0]}/{key[1]} ({key[2]} to {key[3]}) is {um:.3f} um on the GDS "
                                f"and {record[kind][key]:.3f} um in the device record")
            worst = max(worst, difference)
    return worst


def read_screen(path, corner):
    """{(kind, node, sense, stored, clock, data, fall): {cell: (upset, settle, width)}} of one corner."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            records = list(reader)
            fields = reader.fieldnames
    except OSError:
        raise RhbdError(f"screen table {path} not found") from None
    if tuple(fields or ()) != SCREEN_FIELDS or not records:
        raise RhbdError(f"screen table {path} is empty or has other columns")
    found = {}
    for number, record in enumerate(records, 2):
        try:
            key = (record["kind"], record["node"], record["sense"], int(record["stored"]), int(record["clock"]),
                   int(record["data"]), record["fall_after_ns"])
            verdict = (int(record["upset"]), float(record["settle_ns"]), float(record["q_wrong_ns"]))
            charge = float(record["charge_fc"])
        except (TypeError, ValueError):
            raise RhbdError(f"line {number} of {path} is garbled") from None
        if record["corner"] != corner or record["cell"] not in CELLS or verdict[0] not in (0, 1) \
                or charge != 1000.0 or record["kind"] not in ("storage", "edge", "clock"):
            raise RhbdError(f"line {number} of {path} is garbled")
        found.setdefault(key, {})[record["cell"]] = verdict
    for key, cells in found.items():
        if set(cells) != set(CELLS):
            raise RhbdError(f"{path}: the strike {key[1]} ({key[0]}) is not listed for both cells")
    return found


def render_screen(screens, run):
    """The screen part of the study report: a summary, then each strike at each corner."""
    lines = SCREEN_HEAD.splitlines() + ["", f"{SCREEN_RUN} {run}", ""]
    lines += [".. list-table:: Single strikes of 1000 fC, summary", "   :header-rows: 1", "",
              "   * - Corner", "     - Cell", "     - Storage nodes upset", "     - Widest Q transient (ns)",
              "     - Longest settling (ns)", "     - Clock strikes that upset"]
    for corner in CORNERS:
        for cell in CELLS:
            counted = [(key, found[cell]) for key, found in screens[corner].items() if key[0] != "clock"]
            clock = [found[cell] for key, found in screens[corner].items() if key[0] == "clock"]
            upset = len({key[1] for key, verdict in counted if verdict[0]})
            lines += [f"   * - {corner}", f"     - {cell}", f"     - {upset}",
                      f"     - {max(verdict[2] for _, verdict in counted):.2f}",
                      f"     - {max(verdict[1] for _, verdict in counted):.2f}",
                      f"     - {sum(verdict[0] for verdict in clock)} of {len(clock)}"]
    lines.append("")
    for corner in CORNERS:
        lines += [f".. list-table:: Single strikes of 1000 fC at {corner} (Q wrong in ns, or upset)",
                  "   :header-rows: 1", "", "   * - Strike", "     - Node", "     - Q", "     - CLK", "     - D"]
        lines += [f"     - {cell}" for cell in CELLS]
        for key, found in screens[corner].items():
            kind, node, sense, stored, clock, data, fall = key
            label = f"CLK falls {float(fall) * 1000:.0f} ps later" if kind == "edge" else \
                {"storage": "storage", "clock": "clock node"}[kind]
            arrow = "pulled down" if sense == "down" else "pulled up"
            lines += [f"   * - {label}", f"     - {node} {arrow}", f"     - {stored}", f"     - {clock}", f"     - {data}"]
            lines += [f"     - {'upset' if found[cell][0] else f'{found[cell][2]:.2f}'}" for cell in CELLS]
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def render(tables, run):
    """The spacing part of the study report, both cells side by side."""
    first = tables[CELLS[0]]["measured"]
    lines = HEAD.splitlines() + ["", f"{RUN} {run}", ""]

    def block(title, header, rows):
        out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
        out += [f"   * - {header[0]}"] + [f"     - {name}" for name in header[1:]]
        for row in rows:
            out += [f"   * - {row[0]}"] + [f"     - {value}" for value in row[1:]]
        return out + [""]

    header = ["Pair"] + [f"{cell} {kind.upper()}" for cell in CELLS for kind in ("nmos", "pmos")]
    rows = []
    for first_node, second_node, _, _ in sorted({key[:2] + ("", "") for key in first["pair"]}):
        row = [f"{first_node} / {second_node}"]
        for cell in CELLS:
            found = tables[cell]["measured"]["pair"]
            row += [f"{found[(first_node, second_node, kind, kind)]:.2f}" for kind in ("nmos", "pmos")]
        rows.append(row)
    lines += block("Least same-type drain spacing of each sensitive pair, measured on the GDS (um)", header, rows)

    header = ["NMOS drain of node i", "PMOS drain of node i-1"] + list(CELLS)
    rows = []
    for key in first["neighbour"]:
        rows.append([key[0], key[1]] + [f"{tables[cell]['measured']['neighbour'][key]:.2f}" for cell in CELLS])
    lines += block("Least NMOS to PMOS drain spacing of each neighbouring node pair, measured on the GDS (um)",
                   header, rows)

    header = ["Cell", "Least pair on the GDS (um)", "Least pair in the device record (um)",
              "Largest difference of any spacing (um)"]
    rows = [[cell, f"{min(tables[cell]['measured']['pair'].values()):.3f}",
             f"{min(tables[cell]['record']['pair'].values()):.3f}", f"{tables[cell]['worst']:.3f}"]
            for cell in CELLS]
    lines += block("GDS against device record", header, rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def commit(root=ROOT):
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RhbdError("the commit of the run cannot be read from git")
    return f"commit {done.stdout.strip()}"


def tables_of(build):
    build = Path(build)
    tables = {}
    for cell in CELLS:
        measured = read_spacing(build / "study" / f"spacing_{cell}.csv", cell)
        record = read_record(build / "cells" / f"{cell}.json", cell)
        tables[cell] = {"measured": measured, "record": record, "worst": agreement(cell, measured, record)}
    return tables


def same_but_run(text, other):
    def strip(lines):
        return [line for line in lines.splitlines() if not line.startswith((RUN, SCREEN_RUN))]
    return strip(text) == strip(other)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.study", description="tables of the SEU study report")
    parser.add_argument("--build", default="build", metavar="DIR", help="build folder (default: build)")
    parser.add_argument("--out", default=str(ROOT / "doc"), metavar="DIR", help="folder of the tables")
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed tables instead of writing them (the run line aside)")
    args = parser.parse_args(argv)
    try:
        run = commit()
        build = Path(args.build)
        screens = {corner: read_screen(build / "study" / f"screen_{corner}.csv", corner) for corner in CORNERS}
        written = {SPACING: render(tables_of(build), run), SCREEN: render_screen(screens, run)}
        for name, text in written.items():
            out = Path(args.out) / name
            if args.check:
                if not out.is_file():
                    raise RhbdError(f"{out} not found")
                if not same_but_run(text, out.read_text()):
                    raise RhbdError(f"{out} differs from the tables of this build; run make study and commit it")
                print(f"rhbd.study: {out} holds the tables of this build")
            else:
                out.write_text(text)
                print(f"rhbd.study: {out}")
    except RhbdError as error:
        print(f"rhbd.study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
