# ----------------------------------------------------------------------------
# verilog.py  cell models with specify delays from Liberty
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from rhbd import ROOT, RhbdError
from rhbd.compare import POINT as FIGURE_POINT, lookup, lookup_line
from rhbd.liberty import parse

# Each specify delay is the table entry at this (transition, load) index,
# 0.0966 ns and 0.0234 pF on the library grid.
POINT = (1, 1)

FUNCTION = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")
CLEAR = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")


# ----------------------------------------------------------------------------
# Verilog writing
# ----------------------------------------------------------------------------

def expression(function, cell):
    """Liberty function to a Verilog expression."""
    parts = []
    position = 0
    while position < len(function):
        match = FUNCTION.match(function, position)
        if not match or match.end() == position:
            if not function[position:].strip():
                break
            raise RhbdError(f"{cell}: cannot turn function '{function}' into Verilog")
        name, constant, operator = match.groups()
        if name:
            parts.append(name)
        elif constant:
            parts.append(f"1'b{constant}")
        else:
            parts.append({"!": "~", "&": " & ", "|": " | ", "^": " ^ "}.get(operator, operator))
        position = match.end()
    if not parts:
        raise RhbdError(f"{cell}: empty function")
    return "".join(parts)


def _entry(timing, group, cell, pin):
    tables = timing.children(group)
    if len(tables) != 1 or "values" not in tables[0].complex:
        raise RhbdError(f"{cell}: arc to {pin} has no single {group} table")
    rows = [[float(value) for value in row.split(",")] for row in tables[0].complex["values"][0]]
    try:
        return rows[POINT[0]][POINT[1]]
    except IndexError:
        raise RhbdError(f"{cell}: {group} of the arc to {pin} is smaller than the specify point") from None


def _constraint(timing, cell, pin, groups=("rise_constraint", "fall_constraint")):
    """The larger of a constraint's rise and fall tables at the figure point's transition, on both axes."""
    values = []
    for group in groups:
        tables = timing.children(group)
        if len(tables) != 1:
            raise RhbdError(f"{cell}: {timing.attributes.get('timing_type')} of {pin} has no single {group} table")
        values.append(lookup(tables[0], f"{cell} {pin}", (FIGURE_POINT[0], FIGURE_POINT[0])))
    return max(values)


def _single_timing(pin_group, kind, related, cell):
    found = [timing for timing in pin_group.children("timing") if timing.attributes.get("timing_type") == kind
             and timing.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise RhbdError(f"{cell}: expected one {kind} group on {pin_group.args[0]} related to {related}, "
                        f"found {len(found)}")
    return found[0]


def _clear_specify(cell, pins, clock, output, clear):
    """Specify lines of the clear path, recovery, removal and pulse width, each from its Liberty table."""
    named = CLEAR.match(clear)
    low, pin = bool(named[1]), named[2]
    assert_edge, release_edge = ("negedge", "posedge") if low else ("posedge", "negedge")
    release, pulse = ("rise_constraint", "fall_constraint") if low else ("fall_constraint", "rise_constraint")
    fall = _entry(_single_timing(pins[output], "clear", pin, cell), "cell_fall", cell, output)
    limits = {kind: _constraint(_single_timing(pins[pin], kind, clock, cell), cell, pin, (release,))
              for kind in ("recovery_rising", "removal_rising")}
    tables = _single_timing(pins[pin], "min_pulse_width", pin, cell).children(pulse)
    if len(tables) != 1:
        raise RhbdError(f"{cell}: min_pulse_width of {pin} has no single {pulse} table")
    width = lookup_line(tables[0], f"{cell} {pin}", FIGURE_POINT[0])
    return [f"    ({assert_edge} {pin} => ({output} +: 1'b0)) = ({fall:.3f}, {fall:.3f});",
            f"    $recovery({release_edge} {pin}, posedge {clock}, {limits['recovery_rising']:.3f});",
            f"    $removal({release_edge} {pin}, posedge {clock}, {limits['removal_rising']:.3f});",
            f"    $width({assert_edge} {pin}, {width:.3f});"]


def flop_module(cell_group, ff):
    cell = cell_group.args[0]
    state = ff.args[0] if ff.args else None
    clock, data, clear = (ff.attributes.get(key) for key in ("clocked_on", "next_state", "clear"))
    pins = {pin.args[0]: pin for pin in cell_group.children("pin")}
    outputs = [name for name, pin in pins.items() if pin.attributes.get("direction") == "output"]
    inputs = [name for name, pin in pins.items() if pin.attributes.get("direction") == "input"]
    if clock not in inputs or data not in inputs or len(outputs) != 1:
        raise RhbdError(f"{cell}: ff group needs clocked_on and next_state input pins and one output")
    named = CLEAR.match(clear) if clear is not None else None
    if clear is not None and (not named or named[2] not in inputs or named[2] in (clock, data)):
        raise RhbdError(f"{cell}: clear {clear!r} of the ff group is not an input pin or a negated one")
    output = outputs[0]
    if pins[output].attributes.get("function") != state:
        raise RhbdError(f"{cell}: output {output} has function {pins[output].attributes.get('function')!r}, not {state}")
    arcs = [timing for timing in pins[output].children("timing") if timing.attributes.get("related_pin") == clock
            and timing.attributes.get("timing_type") == "rising_edge"]
    if len(arcs) != 1:
        raise RhbdError(f"{cell}: expected one rising_edge arc from {clock} to {output}, found {len(arcs)}")
    rise, fall = (_entry(arcs[0], group, cell, output) for group in ("cell_rise", "cell_fall"))
    limits = {}
    for kind in ("setup_rising", "hold_rising"):
        found = [timing for timing in pins[data].children("timing") if timing.attributes.get("timing_type") == kind]
        if len(found) != 1:
            raise RhbdError(f"{cell}: expected one {kind} group on {data}, found {len(found)}")
        limits[kind] = _constraint(found[0], cell, data)
    specify = [f"    (posedge {clock} => ({output} +: {data})) = ({rise:.3f}, {fall:.3f});",
               f"    $setup({data}, posedge {clock}, {limits['setup_rising']:.3f});",
               f"    $hold(posedge {clock}, {data}, {limits['hold_rising']:.3f});"]
    if clear is None:
        ports, behaviour = [clock, data, output], [f"  always @(posedge {clock})", f"    {output} <= {data};"]
    else:
        pin, edge = named[2], "negedge" if named[1] else "posedge"
        ports = [clock, data, pin, output]
        behaviour = [f"  always @(posedge {clock} or {edge} {pin})", f"    if ({'!' if named[1] else ''}{pin})",
                     f"      {output} <= 1'b0;", "    else", f"      {output} <= {data};"]
        specify += _clear_specify(cell, pins, clock, output, clear)
    return ["`celldefine", f"module {cell} ({', '.join(ports)});",
            *[f"  input  {pin};" for pin in ports[:-1]], f"  output {output};", f"  reg    {output};", "",
            *behaviour, "", "  specify", *specify, "  endspecify", "endmodule", "`endcelldefine", ""]


def module(cell_group):
    cell = cell_group.args[0]
    flops = cell_group.children("ff")
    if flops:
        return flop_module(cell_group, flops[0])
    inputs, outputs, lines = [], [], []
    for pin in cell_group.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.args[0])
        elif direction == "output":
            outputs.append(pin)
        else:
            raise RhbdError(f"{cell}: pin {pin.args[0]} has direction {direction!r}")

    ports = inputs + [pin.args[0] for pin in outputs]
    lines += ["`celldefine", f"module {cell} ({', '.join(ports)});"]
    lines += [f"  input  {name};" for name in inputs]
    lines += [f"  output {pin.args[0]};" for pin in outputs]
    if outputs:
        lines.append("")
    delays = []
    for pin in outputs:
        name = pin.args[0]
        function = pin.attributes.get("function")
        if function is None:
            raise RhbdError(f"{cell}: output {name} has no function")
        lines.append(f"  assign {name} = {expression(function, cell)};")
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            if related not in inputs:
                raise RhbdError(f"{cell}: arc to {name} has related pin {related!r}")
            rise = _entry(timing, "cell_rise", cell, name)
            fall = _entry(timing, "cell_fall", cell, name)
            delays.append(f"    ({related} => {name}) = ({rise:.3f}, {fall:.3f});")
    if delays:
        lines += ["", "  specify"] + delays + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return lines


def write(liberty, path):
    library = parse(liberty)
    cells = library.children("cell")
    if not cells:
        raise RhbdError(f"Liberty {liberty}: no cell")
    lines = [f"// {Path(path).name}: written by rhbd.verilog from {Path(liberty).name}. Do not edit.",
             "`timescale 1ns / 1ps", ""]
    for cell in cells:
        lines += module(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.verilog")
    parser.add_argument("liberty", help="typical Liberty file")
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog" / "rhbd.v"))
    args = parser.parse_args(argv)
    try:
        Path(args.out).unlink(missing_ok=True)
        print(f"rhbd.verilog: {write(args.liberty, args.out)}")
    except RhbdError as error:
        print(f"rhbd.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
