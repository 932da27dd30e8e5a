# ----------------------------------------------------------------------------
# blockcheck.py  flip-flops of the routed block against its source
# ----------------------------------------------------------------------------
import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from rhbd import ROOT, RhbdError, rules as rule_table

NETLIST = ROOT / "build" / "block" / "6_final.v"
DESIGN  = ROOT / "flow" / "designs" / "rhbd_demo"
TOP     = "rhbd_demo"

TOKEN = re.compile(r"""
      (?P<space>\s+|//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
    | (?P<punct>[()\[\]{},;.:=#])
""", re.S | re.X)
NAMES        = ("name", "escaped")
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "reg", "supply0", "supply1", "assign"}
KEYWORDS     = DECLARATIONS | {"module", "endmodule"}


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int

    @property
    def name(self):
        return self.text[1:] if self.kind == "escaped" else self.text


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    line: int


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

def tokens(text, path):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise RhbdError(f"{path}:{line}: cannot read '{text[position:position + 20].splitlines()[0]}'")
        if match.lastgroup != "space":
            yield Token(match.lastgroup, match.group(), line)
        line += match.group().count("\n")
        position = match.end()


class Reader:
    def __init__(self, path):
        self.path = path
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise RhbdError(f"routed netlist {path}: cannot read ({error.strerror})") from None
        self.tokens = list(tokens(text, path))
        self.at = 0

    def fail(self, message, token=None):
        if token is None and self.tokens:
            token = self.tokens[min(self.at, len(self.tokens) - 1)]
        raise RhbdError(f"{self.path}:{token.line if token else 1}: {message}")

    def peek(self):
        if self.at >= len(self.tokens):
            self.fail("the netlist ends inside a module")
        return self.tokens[self.at]

    def take(self, *texts, kinds=None):
        token = self.peek()
        if (texts and token.text not in texts) or (kinds and token.kind not in kinds):
            wanted = " or ".join(f"'{text}'" for text in texts) if texts else f"a {kinds[0]}"
            self.fail(f"expected {wanted}, found '{token.text}'")
        self.at += 1
        return token

    def select(self):
        self.take("[")
        self.take(kinds=("number",))
        if self.peek().text == ":":
            self.take(":")
            self.take(kinds=("number",))
        self.take("]")

    def expression(self):
        token = self.take()
        if token.text == "{":
            self.expression()
            while self.take(",", "}").text == ",":
                self.expression()
        elif token.kind in NAMES and token.text not in KEYWORDS:
            if self.peek().text == "[":
                self.select()
        elif token.kind != "number":
            self.fail(f"expected a net, found '{token.text}'", token)

    def declaration(self):
        if self.take().text == "assign":
            self.expression()
            self.take("=")
            self.expression()
            self.take(";")
            return
        if self.peek().text == "[":
            self.select()
        self.take(kinds=NAMES)
        while self.take(",", ";").text == ",":
            self.take(kinds=NAMES)

    def instance(self):
        cell = self.take(kinds=NAMES)
        name = self.take(kinds=NAMES)
        if cell.text in KEYWORDS or name.text in KEYWORDS:
            self.fail(f"cannot read '{cell.text} {name.text}' as an instance", cell)
        self.take("(")
        if self.peek().text != ")":
            while True:
                self.take(".")
                self.take(kinds=NAMES)
                self.take("(")
                if self.peek().text != ")":
                    self.expression()
                self.take(")")
                if self.take(",", ")").text == ")":
                    break
        else:
            self.take(")")
        self.take(";")
        return Instance(cell.name, name.name, cell.line)

    def header(self):
        self.take("(")
        if self.peek().text != ")":
            self.take(kinds=NAMES)
            while self.take(",", ")").text == ",":
                self.take(kinds=NAMES)
        else:
            self.take(")")
        self.take(";")

    def modules(self):
        found = {}
        while self.at < len(self.tokens):
            self.take("module")
            module = self.take(kinds=NAMES).name
            if module in found:
                self.fail(f"module {module} is defined twice")
            self.header()
            instances = []
            while self.peek().text != "endmodule":
                if self.peek().text in DECLARATIONS:
                    self.declaration()
                else:
                    instances.append(self.instance())
            self.take("endmodule")
            found[module] = instances
        return found


def routed_instances(path, top):
    """The cell instances of the flat routed netlist, as the flow's Verilog writer names them."""
    modules = Reader(path).modules()
    if list(modules) != [top]:
        listed = ", ".join(modules) or "none"
        raise RhbdError(f"routed netlist {path}: expected the one flat module {top}, found {listed}")
    instances = modules[top]
    twice = sorted(name for name, count in Counter(item.name for item in instances).items() if count > 1)
    if twice:
        raise RhbdError(f"routed netlist {path}: instance {twice[0]} appears twice")
    return instances


# ----------------------------------------------------------------------------
# Design source
# ----------------------------------------------------------------------------

def source_instances(files, top):
    """{instance name: cell} of the source, named as the flow's synthesis names them."""
    files = [Path(file) for file in files]
    if not files:
        raise RhbdError("design source: no Verilog file given")
    for file in files:
        if not file.is_file():
            raise RhbdError(f"design source: {file} not found")
    yosys = shutil.which("yosys")
    if not yosys:
        raise RhbdError("design source: yosys is not on the PATH")

    # Yosys reads the source as the flow's synthesis does, so generate blocks
    # and flattened hierarchy get the names of the synthesised netlist (for
    # example stage[0].flop). flatten joins names with '.', which is also the
    # flow's separator while SYNTH_HIER_SEPARATOR is unset.
    with tempfile.TemporaryDirectory(prefix="rhbd_blockcheck_") as folder:
        result = Path(folder) / "source.json"
        lines = [f'read_verilog -defer -sv "{file.resolve()}"' for file in files]
        lines += [f"hierarchy -top {top}", "proc", "flatten", f'write_json "{result}"']
        script = Path(folder) / "source.ys"
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run([yosys, "-q", "-s", str(script)], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            said = (run.stderr + run.stdout).strip().splitlines()
            raise RhbdError(f"design source: yosys stopped ({said[-1] if said else f'exit {run.returncode}'})")
        try:
            design = json.loads(result.read_text())
            cells = design["modules"][top]["cells"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise RhbdError(f"design source: yosys wrote no readable netlist of {top} ({error!r})") from None

    # Names that begin with $ are made up by Yosys and name nothing of the source.
    return {name: cell["type"] for name, cell in cells.items() if not name.startswith("$")}


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def cell_lists(rules):
    flipflops = rules["metal"]["flipflop_cells"]
    separation = rules["topology"]["separation_cells"]
    if not isinstance(separation, list) or not all(isinstance(name, str) for name in separation):
        raise RhbdError(f"rule table {rules.source}: topology.separation_cells must be a list of names")
    return list(flipflops), list(separation)


def check(instances, named, flipflops, separation):
    """Per flip-flop cell the count and the named count, and the flops that are neither named nor separation cells."""
    flops = [item for item in instances if item.cell in flipflops]
    if not flops:
        raise RhbdError(f"the routed netlist holds no flip-flop of {', '.join(flipflops)}")
    counts = {cell: [0, 0] for cell in flipflops}
    stray = []
    for item in flops:
        counts[item.cell][0] += 1
        if named.get(item.name) == item.cell:
            counts[item.cell][1] += 1
        elif item.cell not in separation:
            stray.append(item)
    return counts, sorted(stray, key=lambda item: item.name)


def summary(counts, separation):
    width = max(len(cell) for cell in counts)
    lines = [f"  {'cell':<{width}}  flip-flops  named  separation"]
    for cell, (total, named) in counts.items():
        lines.append(f"  {cell:<{width}}  {total:>10}  {named:>5}  {'yes' if cell in separation else 'no'}")
    return lines


def run(netlist, sources, top, rules_path=None):
    flipflops, separation = cell_lists(rule_table.load(rules_path))
    instances = routed_instances(netlist, top)
    named = source_instances(sources, top)
    counts, stray = check(instances, named, flipflops, separation)
    total = sum(count for count, _ in counts.values())
    print(f"rhbd.blockcheck: {netlist}, {total} flip-flops")
    print("\n".join(summary(counts, separation)))
    if stray:
        listed = ", ".join(f"{item.name} ({item.cell}, line {item.line})" for item in stray)
        raise RhbdError(f"{len(stray)} flip-flops are neither named in the source nor separation cells: {listed}")
    print("rhbd.blockcheck: every flip-flop is named in the source or has the separation topology")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.blockcheck")
    parser.add_argument("sources", nargs="*", help="Verilog source of the design (default: the demo block's)")
    parser.add_argument("--netlist", default=str(NETLIST), help="routed Verilog netlist")
    parser.add_argument("--top", default=TOP, help="top module of the design")
    parser.add_argument("--rules", default=None, help="rule table (default: the project's)")
    args = parser.parse_args(argv)
    sources = args.sources or sorted(DESIGN.glob("*.v"))
    try:
        run(args.netlist, sources, args.top, args.rules)
    except RhbdError as error:
        print(f"rhbd.blockcheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
