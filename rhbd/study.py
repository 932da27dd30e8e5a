# ----------------------------------------------------------------------------
# study.py  tables of the SEU study report
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

from rhbd import ROOT, RhbdError, qcrit

CELLS     = ("rhbd_dffdice_x1", "rhbd_dffdicecom_x1")
CORNERS   = ("tt", "ss")
SPACING   = "seu_spacing.rst"
SCREEN    = "seu_screen.rst"
RUN       = ".. |spacing_run| replace::"
SCREEN_RUN = ".. |screen_run| replace::"
QCRIT     = "seu_qcrit.rst"
QCRIT_RUN = ".. |qcrit_run| replace::"
KIT_FLOP  = "sg13g2_dfrbp_1"
FLOPS     = CELLS + (KIT_FLOP,)
AGREEMENT = 0.02   # um, the generator's route grid
SCREEN_FIELDS = ("corner", "cell", "kind", "node", "sense", "stored", "clock", "data", "fall_after_ns",
                 "rise_after_ns", "charge_fc", "upset", "settle_ns", "q_wrong_ns")
SHARED    = ("storage", "edge", "clock")   # strikes every flip-flop of the screen has
RESET     = ("reset", "gating")            # strikes on the internal nets of RESET_B

SCREEN_HEAD = """.. ----------------------------------------------------------------------------
.. seu_screen.rst  written by `make study` (rhbd/study.py)
.. ----------------------------------------------------------------------------
.. Do not edit: build/study/screen_CORNER.csv, written by rhbd.seu, is the source.
"""

QCRIT_HEAD = """.. ----------------------------------------------------------------------------
.. seu_qcrit.rst  written by `make study` (rhbd/study.py)
.. ----------------------------------------------------------------------------
.. Do not edit: doc/study/qcrit_CORNER.csv, written by rhbd.qcrit, is the source.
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


def read_screen(path, corner, cells=CELLS):
    """{(kind, node, sense, stored, clock, data, fall, rise): {cell: (upset, settle, width)}} of one corner."""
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
                   int(record["data"]), record["fall_after_ns"], record["rise_after_ns"])
            verdict = (int(record["upset"]), float(record["settle_ns"]), float(record["q_wrong_ns"]))
            charge = float(record["charge_fc"])
            for kind, column in (("edge", 6), ("gating", 7)):
                if key[0] == kind:
                    float(key[column])
        except (TypeError, ValueError):
            raise RhbdError(f"line {number} of {path} is garbled") from None
        edge, gating = key[0] == "edge", key[0] == "gating"
        if record["corner"] != corner or record["cell"] not in cells or verdict[0] not in (0, 1) \
                or charge != 1000.0 or key[0] not in SHARED + RESET or edge != (key[6] != "") \
                or gating != (key[7] != "") or (gating and key[5] != 1 - key[3]):
            raise RhbdError(f"line {number} of {path} is garbled")
        found.setdefault(key, {})[record["cell"]] = verdict

    # Every flip-flop has the shared strikes, and a flip-flop with reset nets strikes each
    # of them in every condition
    covered = {}
    for key, by_cell in found.items():
        if key[0] in SHARED and set(by_cell) != set(cells):
            everyone = "both cells" if len(cells) == 2 else "every cell"
            raise RhbdError(f"{path}: the strike {key[1]} ({key[0]}) is not listed for {everyone}")
        if key[0] in RESET:
            for cell in by_cell:
                condition = key[4] if key[0] == "reset" else key[7]
                covered.setdefault((cell, key[0], key[1]), set()).add((key[3], condition))
    for (cell, kind, node), seen in covered.items():
        others = {0, 1} if kind == "reset" else {condition for _, condition in seen}
        if seen != {(stored, other) for stored in (0, 1) for other in others}:
            raise RhbdError(f"{path}: the {kind} strikes on {node} of {cell} miss a stored value or a condition")
    return found


def _reset_summary(screens, cells):
    """Rows of the reset-net summary: every corner and cell that has strikes on reset nets."""
    rows = []
    for corner in CORNERS:
        for cell in cells:
            reset = [(key, found[cell]) for key, found in screens[corner].items()
                     if key[0] == "reset" and cell in found]
            gating = [found[cell] for key, found in screens[corner].items() if key[0] == "gating" and cell in found]
            if not reset and not gating:
                continue
            upset = len({key[1] for key, verdict in reset if verdict[0]})
            widest = f"{max(verdict[2] for _, verdict in reset):.2f}" if reset else "-"
            rows.append([corner, cell, upset, widest, f"{sum(verdict[0] for verdict in gating)} of {len(gating)}"])
    return rows


def render_screen(screens, run, cells=CELLS):
    """The screen part of the study report: a summary, then each strike at each corner."""
    lines = SCREEN_HEAD.splitlines() + ["", f"{SCREEN_RUN} {run}", ""]
    lines += [".. list-table:: Single strikes of 1000 fC, summary", "   :header-rows: 1", "",
              "   * - Corner", "     - Cell", "     - Storage nodes upset", "     - Widest Q transient (ns)",
              "     - Longest settling (ns)", "     - Clock strikes that upset"]
    for corner in CORNERS:
        for cell in cells:
            counted = [(key, found[cell]) for key, found in screens[corner].items() if key[0] in ("storage", "edge")]
            clock = [found[cell] for key, found in screens[corner].items() if key[0] == "clock"]
            upset = len({key[1] for key, verdict in counted if verdict[0]})
            lines += [f"   * - {corner}", f"     - {cell}", f"     - {upset}",
                      f"     - {max(verdict[2] for _, verdict in counted):.2f}",
                      f"     - {max(verdict[1] for _, verdict in counted):.2f}",
                      f"     - {sum(verdict[0] for verdict in clock)} of {len(clock)}"]
    lines.append("")

    rows = _reset_summary(screens, cells)
    if rows:
        lines += ["The internal nets of RESET_B are struck like storage nodes, with RESET_B high, and an upset",
                  "counts as a storage upset. The net of the data gating buffer is also struck 100 ps and 300 ps",
                  "before CLK rises with D opposite to Q. Those strikes are not counted, because the open master",
                  "takes whatever the gating shows, and the tables give them as missed captures or as the time",
                  "from the edge until Q is right.", ""]
        lines += _block("Single strikes of 1000 fC on the nets of RESET_B, summary",
                        ["Corner", "Cell", "Reset nets upset", "Widest Q transient (ns)",
                         "Captures missed after a gating strike"], rows)

    for corner in CORNERS:
        lines += [f".. list-table:: Single strikes of 1000 fC at {corner} (Q wrong in ns, or upset)",
                  "   :header-rows: 1", "", "   * - Strike", "     - Node", "     - Q", "     - CLK", "     - D"]
        lines += [f"     - {cell}" for cell in cells]
        for key, found in screens[corner].items():
            kind, node, sense, stored, clock, data, fall, rise = key
            if kind == "edge":
                label = f"CLK falls {float(fall) * 1000:.0f} ps later"
            elif kind == "gating":
                label = f"CLK rises {float(rise) * 1000:.0f} ps later"
            else:
                label = {"storage": "storage", "clock": "clock node", "reset": "reset net"}[kind]
            arrow = "pulled down" if sense == "down" else "pulled up"
            lines += [f"   * - {label}", f"     - {node} {arrow}", f"     - {stored}", f"     - {clock}", f"     - {data}"]
            for cell in cells:
                if cell not in found:
                    value = "-"
                elif found[cell][0]:
                    value = "missed" if kind == "gating" else "upset"
                else:
                    value = f"{found[cell][2]:.2f}"
                lines.append(f"     - {value}")
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def render(tables, run, cells=CELLS):
    """The spacing part of the study report, the cells side by side."""
    first = tables[cells[0]]["measured"]
    for cell in cells[1:]:
        for kind in ("pair", "neighbour"):
            if set(tables[cell]["measured"][kind]) != set(first[kind]):
                raise RhbdError(f"{cell} lists other {kind}s than {cells[0]}, so the two cannot stand side by side")
    lines = HEAD.splitlines() + ["", f"{RUN} {run}", ""]

    def block(title, header, rows):
        out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
        out += [f"   * - {header[0]}"] + [f"     - {name}" for name in header[1:]]
        for row in rows:
            out += [f"   * - {row[0]}"] + [f"     - {value}" for value in row[1:]]
        return out + [""]

    header = ["Pair"] + [f"{cell} {kind.upper()}" for cell in cells for kind in ("nmos", "pmos")]
    rows = []
    for first_node, second_node, _, _ in sorted({key[:2] + ("", "") for key in first["pair"]}):
        row = [f"{first_node} / {second_node}"]
        for cell in cells:
            found = tables[cell]["measured"]["pair"]
            row += [f"{found[(first_node, second_node, kind, kind)]:.2f}" for kind in ("nmos", "pmos")]
        rows.append(row)
    lines += block("Least same-type drain spacing of each sensitive pair, measured on the GDS (um)", header, rows)

    header = ["NMOS drain of node i", "PMOS drain of node i-1"] + list(cells)
    rows = []
    for key in first["neighbour"]:
        rows.append([key[0], key[1]] + [f"{tables[cell]['measured']['neighbour'][key]:.2f}" for cell in cells])
    lines += block("Least NMOS to PMOS drain spacing of each neighbouring node pair, measured on the GDS (um)",
                   header, rows)

    header = ["Cell", "Least pair on the GDS (um)", "Least pair in the device record (um)",
              "Largest difference of any spacing (um)"]
    rows = [[cell, f"{min(tables[cell]['measured']['pair'].values()):.3f}",
             f"{min(tables[cell]['record']['pair'].values()):.3f}", f"{tables[cell]['worst']:.3f}"]
            for cell in cells]
    lines += block("GDS against device record", header, rows)
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Critical charge
# ----------------------------------------------------------------------------

def fc(value):
    """A charge in fC to three significant figures, trailing zeros kept."""
    if round(value, 1) >= 100:
        return f"{value:.0f}"
    return f"{value:.1f}" if round(value, 2) >= 10 else f"{value:.2f}"


def charge(row, transient=True):
    """A critical charge as the report gives it: '> 1000' above the range, else fC, and the Q
    transient of the greatest charge that held in parentheses."""
    if row is None:
        return "-"
    value = f"> {qcrit.HIGH_FC:.0f}" if row["qcrit_fc"] is None else fc(row["qcrit_fc"])
    return f"{value} ({row['held_q_wrong_ns']:.2f} ns)" if transient else value


def least_row(rows):
    """The row of least critical charge; rows above the range count as infinite."""
    if not rows:
        raise RhbdError("no row to pick the least from")
    return min(rows, key=lambda row: (float("inf") if row["qcrit_fc"] is None else row["qcrit_fc"],
                                      row["cell"], row["nodes"], row["stored"], row["clock"], row["inputs"]))


def _strike_name(row):
    arrows = {"down": "pulled down", "up": "pulled up"}
    return ", ".join(f"{node} {arrows[sense]}" for node, sense in zip(row["nodes"].split(), row["senses"].split()))


def _block(title, header, rows, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out += ["", f"   * - {header[0]}"] + [f"     - {name}" for name in header[1:]]
    for row in rows:
        out += [f"   * - {row[0]}"] + [f"     - {value}" for value in row[1:]]
    return out + [""]


def _side_by_side(rows, kind, cells):
    """Rows of one kind keyed by strike and conditions, with one column for each cell."""
    found = {}
    for row in rows:
        if row["kind"] == kind and row["cell"] in cells:
            key = (row["nodes"], row["senses"], row["stored"], row["clock"], row["data"])
            found.setdefault(key, {})[row["cell"]] = row
    for key, by_cell in found.items():
        if set(by_cell) != set(cells):
            raise RhbdError(f"the {kind} strike {key[0]} (Q={key[2]}, CLK={key[3]}) is not listed for "
                            f"{', '.join(cell for cell in cells if cell not in by_cell)}")
    return found


def gate_pairs(rows, matches):
    """{rhbd gate: {output level: (least rhbd row, least kit row)}} of the gate rows."""
    gates = {}
    for row in rows:
        if row["kind"] == "gate":
            level = 1 if row["senses"] == "down" else 0
            gates.setdefault(row["cell"], {}).setdefault(level, []).append(row)
    found = {}
    for cell, kit in matches.items():
        if cell not in gates or kit not in gates:
            raise RhbdError(f"the gate table lacks {cell if cell not in gates else kit}")
        if set(gates[cell]) != set(gates[kit]):
            raise RhbdError(f"{cell} and {kit} are struck at different output levels")
        found[cell] = {level: (least_row(gates[cell][level]), least_row(gates[kit][level]))
                       for level in sorted(gates[cell], reverse=True)}
    return found


def ratio(ours, kit):
    if ours["qcrit_fc"] is None or kit["qcrit_fc"] is None:
        return "-"
    return f"{ours['qcrit_fc'] / kit['qcrit_fc']:.2f}"


def render_qcrit(tables, matches, run):
    """The critical-charge part of the study report: a summary of the three flip-flops, then
    every table at each corner."""
    lines = QCRIT_HEAD.splitlines() + ["", f"{QCRIT_RUN} {run}", ""]
    header = ["Figure", "Corner"] + list(FLOPS)
    summary = []
    for title, kind, test in (("Least storage node", "node", lambda row: not row["nodes"].startswith("clk")),
                              ("Least clock node", "node", lambda row: row["nodes"].startswith("clk")),
                              ("Least sensitive pair", "pair", lambda row: True),
                              ("Least neighbouring pair", "neighbour", lambda row: True)):
        for corner in CORNERS:
            entry = [title, corner]
            for cell in FLOPS:
                chosen = [row for row in tables[corner] if row["cell"] == cell and row["kind"] == kind and test(row)]
                entry.append(charge(least_row(chosen)) if chosen else "-")
            summary.append(entry)
    lines += ["The least critical charge of each kind of strike on the three flip-flops, over both stored",
              "values, with CLK held high and held low, is given below in fC. In parentheses is the time Q",
              "spent on the wrong side of half the supply at the greatest charge that did not upset the",
              "flip-flop.", ""]
    lines += _block("Least critical charge of the flip-flops (fC)", header, summary)

    for corner in CORNERS:
        rows = tables[corner]
        lines += [f"The tables below give every search at {corner}.", ""]
        for kind, title in (("node", "Critical charge per node"), ("pair", "Critical charge per sensitive pair"),
                            ("neighbour", "Critical charge per neighbouring pair, struck in opposite senses")):
            found = _side_by_side(rows, kind, CELLS)
            body = [[_strike_name(found_row), key[2], key[3], key[4]] + [charge(by_cell[cell]) for cell in CELLS]
                    for key, by_cell in found.items() for found_row in (next(iter(by_cell.values())),)]
            lines += _block(f"{title} at {corner} (fC)", ["Strike", "Q", "CLK", "D"] + list(CELLS), body)
        kit = [row for row in rows if row["cell"] == KIT_FLOP]
        if not kit:
            raise RhbdError(f"the table at {corner} lacks {KIT_FLOP}")
        body = [[_strike_name(row), row["stored"], row["clock"], row["data"], charge(row)] for row in kit]
        lines += _block(f"Critical charge per node of {KIT_FLOP} at {corner} (fC)",
                        ["Strike", "Q", "CLK", "D", KIT_FLOP], body)
        body = []
        for cell, levels in gate_pairs(rows, matches).items():
            for level, (ours, theirs) in levels.items():
                body.append([cell, f"{level}, {'pulled down' if level else 'pulled up'}", charge(ours, False),
                             ours["inputs"] or "none", matches[cell], charge(theirs, False),
                             theirs["inputs"] or "none", ratio(ours, theirs)])
        lines += _block(f"Least output critical charge of the gates at {corner} (fC)",
                        ["Cell", "Output", "rhbd", "Inputs", "Kit match", "Kit", "Kit inputs", "Ratio"], body)
    return "\n".join(lines).rstrip("\n") + "\n"


def read_qcrit(folder, extracted=None):
    """{corner: rows} of the committed critical-charge tables; with extracted, their digests must
    be those of the netlists there."""
    tables = {}
    for corner in CORNERS:
        path = Path(folder) / f"qcrit_{corner}.csv"
        digests, rows = qcrit.read_table(path, corner)
        if extracted is not None:
            qcrit.check_digests(digests, extracted, str(path))
        tables[corner] = rows
    return tables


def commit(root=ROOT):
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RhbdError("the commit of the run cannot be read from git")
    return f"commit {done.stdout.strip()}"


def tables_of(build, cells=CELLS):
    build = Path(build)
    tables = {}
    for cell in cells:
        measured = read_spacing(build / "study" / f"spacing_{cell}.csv", cell)
        record = read_record(build / "cells" / f"{cell}.json", cell)
        tables[cell] = {"measured": measured, "record": record, "worst": agreement(cell, measured, record)}
    return tables


def library_cells(root=ROOT):
    path = Path(root) / "signoff" / "rhbd.toml"
    try:
        return tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, KeyError, ValueError) as error:
        raise RhbdError(f"the library's cells cannot be read from {path} ({error})") from None


def same_but_run(text, other):
    def strip(lines):
        return [line for line in lines.splitlines() if not line.startswith((RUN, SCREEN_RUN, QCRIT_RUN))]
    return strip(text) == strip(other)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.study", description="tables of the SEU study report")
    parser.add_argument("--build", default="build", metavar="DIR", help="build folder (default: build)")
    parser.add_argument("--out", default=str(ROOT / "doc"), metavar="DIR", help="folder of the tables")
    parser.add_argument("--tables", default=str(ROOT / "doc" / "study"), metavar="DIR",
                        help="committed critical-charge tables (default: doc/study)")
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed tables instead of writing them (the run line aside)")
    parser.add_argument("--variant", action="append", default=[], metavar="CELL",
                        help="a further flip-flop of the spacing and screen tables; may be given again")
    args = parser.parse_args(argv)
    cells = tuple(dict.fromkeys(CELLS + tuple(args.variant)))
    try:
        run = commit()
        build = Path(args.build)
        screens = {corner: read_screen(build / "study" / f"screen_{corner}.csv", corner, cells)
                   for corner in CORNERS}
        matches = {cell: kit for cell, kit, _ in qcrit.library_gates(library_cells())}
        charges = read_qcrit(args.tables, build / "extracted")
        written = {SPACING: render(tables_of(build, cells), run, cells), SCREEN: render_screen(screens, run, cells),
                   QCRIT: render_qcrit(charges, matches, run)}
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
