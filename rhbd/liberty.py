# ----------------------------------------------------------------------------
# liberty.py  Liberty writer from characterisation records
# ----------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

from rhbd import ROOT, RhbdError, recipe as recipes, rules as rule_table

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGIES = (("rise_power", "rise_energy_pj"), ("fall_power", "fall_energy_pj"))
SENSES = ("positive_unate", "negative_unate", "non_unate")
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)
RECORD_KEYS = ("cell", "corner", "vdd", "temp", "index_transition_ns", "index_load_pf",
               "inputs", "outputs", "arcs", "leakage")
CLEAR = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")
RELEASES = ("recovery_rising", "removal_rising")


def corner_name(corner):
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    return f"rhbd_{corner['name']}_{volts}V_{int(round(corner['temp']))}C"


def number(value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"not a finite number: {value!r}")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _row(values):
    return ", ".join(number(v) for v in values)


# ----------------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text, path):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise RhbdError(f"{path}: cannot read Liberty at offset {position}")
        position = match.end()
        comment, string, _, punct, word = match.groups()
        if comment or _:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif punct:
            yield ("punct", punct)
        elif word:
            yield ("word", word)


def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RhbdError(f"Liberty {path}: cannot read ({error.strerror})") from None
    tokens = list(_tokens(text, path))
    position = 0

    def expect(value):
        nonlocal position
        if position >= len(tokens) or tokens[position][1] != value:
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise RhbdError(f"Liberty {path}: expected '{value}', found '{found}'")
        position += 1

    def statement(parent):
        nonlocal position
        kind, name = tokens[position]
        if kind != "word":
            raise RhbdError(f"Liberty {path}: unexpected '{name}'")
        position += 1
        if position < len(tokens) and tokens[position][1] == ":":
            position += 1
            value = tokens[position][1]
            position += 1
            expect(";")
            parent.attributes[name] = value
            return
        expect("(")
        args = []
        while position < len(tokens) and tokens[position][1] != ")":
            if tokens[position][1] != ",":
                args.append(tokens[position][1])
            position += 1
        expect(")")
        if position < len(tokens) and tokens[position][1] == "{":
            position += 1
            group = Group(name, args)
            while position < len(tokens) and tokens[position][1] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            expect(";")
            parent.complex.setdefault(name, []).append(args)

    root = Group("file", [])
    while position < len(tokens):
        statement(root)
    libraries = root.children("library")
    if len(libraries) != 1:
        raise RhbdError(f"Liberty {path}: expected one library group, found {len(libraries)}")
    return libraries[0]


# ----------------------------------------------------------------------------
# Record reading
# ----------------------------------------------------------------------------

def read_record(path, cell, corner):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise RhbdError(f"{cell} at {corner}: characterisation record {path} not found") from None
    except json.JSONDecodeError as error:
        raise RhbdError(f"{cell} at {corner}: record {path} is garbled ({error})") from None
    if not isinstance(record, dict):
        raise RhbdError(f"{cell} at {corner}: record {path} is not a table")
    for key in RECORD_KEYS:
        if key not in record:
            raise RhbdError(f"{cell} at {corner}: record {path} has no {key}")
    if record["cell"] != cell or record["corner"] != corner:
        raise RhbdError(f"{cell} at {corner}: record {path} is for {record['cell']} at {record['corner']}")
    return record


def _grid(record, what, table, size):
    rows = len(record["index_transition_ns"])
    columns = len(record["index_load_pf"])
    if (not isinstance(table, list) or len(table) != rows
            or not all(isinstance(row, list) and len(row) == columns for row in table)):
        raise RhbdError(f"{record['cell']} at {record['corner']}: {what} is not a "
                        f"{rows} x {columns} table")
    for row in table:
        _vector(record, what, row, columns)
    return table


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def _header(name, corner, index, constraints=None, pulse=False):
    transitions, loads = index
    return [
        f"/* {name}: written by rhbd.liberty from the rhbd.characterise records. Do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(loads[-1])};",
        f"  default_max_transition : {number(transitions[-1])};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(corner['vdd'])};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map (VDD, {number(corner['vdd'])});",
        "  voltage_map (VSS, 0);",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_row(transitions)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_row(transitions)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
    ] + (_sequential_templates(transitions, constraints) if constraints else []) + \
        (_pulse_template(constraints) if pulse else [])


def _sequential_templates(transitions, constraints):
    return [
        f"  power_lut_template (energy_{len(transitions)}) {{",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{_row(transitions)}");',
        "  }",
        f"  lu_table_template (constraint_{len(constraints)}x{len(constraints)}) {{",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{_row(constraints)}");',
        f'    index_2 ("{_row(constraints)}");',
        "  }",
    ]


def _pulse_template(constraints):
    return [
        f"  lu_table_template (pulse_{len(constraints)}) {{",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{_row(constraints)}");',
        "  }",
    ]


def _table(lines, group, template, table, index, indent):
    transitions, loads = index
    lines.append(f"{indent}{group} ({template}) {{")
    lines.append(f'{indent}  index_1 ("{_row(transitions)}");')
    lines.append(f'{indent}  index_2 ("{_row(loads)}");')
    lines.append(f"{indent}  values ( \\")
    for number_, row in enumerate(table):
        tail = ", \\" if number_ + 1 < len(table) else " \\"
        lines.append(f'{indent}    "{_row(row)}"{tail}')
    lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")


def _pg_pins(lines):
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin};", f"      pg_type : {kind};",
                  "    }"]


def cell_lines(record, area, index, flags=()):
    cell = record["cell"]
    where = f"{cell} at {record['corner']}"
    lines = [f"  cell ({cell}) {{", f"    area : {number(area)};"]
    lines += [f"    {flag} : true;" for flag in flags]
    _pg_pins(lines)

    leakage = record["leakage"]
    if leakage:
        try:
            mean = sum(state["power_pw"] for state in leakage) / len(leakage)
            lines.append(f"    cell_leakage_power : {number(mean)};")
            for state in leakage:
                lines.append("    leakage_power () {")
                if state.get("when"):
                    lines.append(f'      when : "{state["when"]}";')
                lines += [f"      value : {number(state['power_pw'])};", "    }"]
        except (KeyError, TypeError, ValueError) as error:
            raise RhbdError(f"{where}: leakage entry is garbled ({error})") from None

    for pin, caps in sorted(record["inputs"].items()):
        try:
            rise, fall = caps["rise_capacitance_pf"], caps["fall_capacitance_pf"]
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                      f"      capacitance : {number((rise + fall) / 2)};",
                      f"      rise_capacitance : {number(rise)};",
                      f"      fall_capacitance : {number(fall)};", "    }"]
        except (KeyError, TypeError, ValueError) as error:
            raise RhbdError(f"{where}: input {pin} capacitance is garbled ({error})") from None

    arcs = record["arcs"]
    for output, spec in sorted(record["outputs"].items()):
        function = spec.get("function") if isinstance(spec, dict) else None
        if not isinstance(function, str) or not function:
            raise RhbdError(f"{where}: output {output} has no function")
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      function : "{function}";']
        mine = [arc for arc in arcs if arc.get("output") == output]
        if mine:
            lines.append(f"      max_capacitance : {number(index[1][-1])};")
        for arc in sorted(mine, key=lambda arc: arc.get("input", "")):
            pin = arc.get("input")
            if pin not in record["inputs"]:
                raise RhbdError(f"{where}: arc to {output} names input {pin!r}, which has no pin")
            if arc.get("sense") not in SENSES:
                raise RhbdError(f"{where}: arc {pin} to {output} has sense {arc.get('sense')!r}")
            lines += ["      timing () {", f'        related_pin : "{pin}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for group in TABLES:
                table = _grid(record, f"arc {pin} to {output} {group}", arc.get(group), index)
                _table(lines, group, "delay_7x7", table, index, "        ")
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            for group, key in ENERGIES:
                table = _grid(record, f"arc {pin} to {output} {key}", arc.get(key), index)
                _table(lines, group, "energy_7x7", table, index, "        ")
            lines.append("      }")
        lines.append("    }")
    for arc in arcs:
        if arc.get("output") not in record["outputs"]:
            raise RhbdError(f"{where}: arc from {arc.get('input')} names output "
                            f"{arc.get('output')!r}, which has no pin")
    lines.append("  }")
    return lines


def _vector(record, what, values, size):
    if not isinstance(values, list) or len(values) != size:
        raise RhbdError(f"{record['cell']} at {record['corner']}: {what} is not a list of {size}")
    for value in values:
        try:
            number(value)
        except ValueError as error:
            raise RhbdError(f"{record['cell']} at {record['corner']}: {what}: {error}") from None
    return values


def _square(record, what, table, size):
    if (not isinstance(table, list) or len(table) != size
            or not all(isinstance(row, list) and len(row) == size for row in table)):
        raise RhbdError(f"{record['cell']} at {record['corner']}: {what} is not a {size} x {size} table")
    for row in table:
        _vector(record, what, row, size)
    return table


def _pin_energy(record, pin, caps, energy, index):
    """The internal_power group of an input pin, one energy per input transition."""
    lines = ["      internal_power () {"]
    for group, key in ENERGIES:
        values = _vector(record, f"pin {pin} {key}", caps.get(key), len(index[0]))
        lines += [f"        {group} ({energy}) {{", f'          index_1 ("{_row(index[0])}");',
                  f'          values ("{_row(values)}");', "        }"]
    return lines + ["      }"]


def flop_lines(record, area, index, flags=()):
    """A rising-edge flip-flop: its ff group, clock, data and clear pins with their constraints, and the output."""
    cell = record["cell"]
    where = f"{cell} at {record['corner']}"
    try:
        clock, data = record["ff"]["clocked_on"], record["ff"]["next_state"]
        clear = record["ff"].get("clear")
        constraints = record["constraint_transition_ns"]
        (output, spec), = record["outputs"].items()
        if clear is None:
            (arc,) = record["arcs"]
        else:
            arc, clear_arc = record["arcs"]
        pins = record["inputs"][clock], record["inputs"][data]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise RhbdError(f"{where}: flip-flop record is garbled ({error!r})") from None
    size = len(constraints)
    template, energy = f"constraint_{size}x{size}", f"energy_{len(index[0])}"
    expected = (output, f"!{output}")
    if clear is not None:
        named = CLEAR.match(clear) if isinstance(clear, str) else None
        if not named or named[2] in (clock, data, output) or named[2] not in record["inputs"]:
            raise RhbdError(f"{where}: clear {clear!r} is not an input pin or a negated one")
        idle = named[2] if named[1] else f"!{named[2]}"
        expected = (f"{idle}&{output}", f"{idle}&!{output}", clear)
    lines = [f"  cell ({cell}) {{", f"    area : {number(area)};"]
    lines += [f"    {flag} : true;" for flag in flags]
    _pg_pins(lines)
    lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{clock}";', f'      next_state : "{data}";']
    lines += [f'      clear : "{clear}";'] * (clear is not None)
    lines += ["    }"]

    leakage = record["leakage"]
    try:
        states = {state["when"]: state["power_pw"] for state in leakage}
        if sorted(states) != sorted(expected):
            listed = ", ".join(expected[:-1]) + " and " + expected[-1]
            raise RhbdError(f"{where}: leakage states are {sorted(states)}, not {listed}")
        lines.append(f"    cell_leakage_power : {number(sum(states.values()) / len(states))};")
        for state in leakage:
            lines += ["    leakage_power () {", f'      when : "{state["when"]}";',
                      f"      value : {number(state['power_pw'])};", "    }"]
    except (KeyError, TypeError, ValueError) as error:
        raise RhbdError(f"{where}: leakage entry is garbled ({error})") from None

    for pin, caps in ((clock, pins[0]), (data, pins[1])):
        try:
            rise, fall = caps["rise_capacitance_pf"], caps["fall_capacitance_pf"]
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
            lines += ["      clock : true;"] * (pin == clock)
            lines += [f"      capacitance : {number((rise + fall) / 2)};",
                      f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]
        except (KeyError, TypeError, ValueError) as error:
            raise RhbdError(f"{where}: input {pin} capacitance is garbled ({error})") from None
        if pin == clock:
            lines += _pin_energy(record, pin, caps, energy, index)
        else:
            for kind in ("setup_rising", "hold_rising"):
                found = [entry for entry in record.get("constraints", []) if isinstance(entry, dict)
                         and entry.get("type") == kind and entry.get("pin") == pin]
                if len(found) != 1:
                    raise RhbdError(f"{where}: expected one {kind} constraint of {pin}, found {len(found)}")
                if found[0].get("related") != clock:
                    raise RhbdError(f"{where}: {kind} of {pin} is related to {found[0].get('related')!r}, not {clock}")
                lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind};"]
                for group in ("rise_constraint", "fall_constraint"):
                    table = _square(record, f"{kind} {group}", found[0].get(group), size)
                    _table(lines, group, template, table, (constraints, constraints), "        ")
                lines.append("      }")
        lines.append("    }")
    if clear is not None:
        lines += _clear_pin_lines(record, named[2], bool(named[1]), clock, (template, energy, constraints), index,
                                  where)

    if not isinstance(spec, dict) or spec.get("function") != "IQ":
        raise RhbdError(f"{where}: output {output} of a flip-flop must have function IQ")
    if arc.get("input") != clock or arc.get("output") != output or arc.get("type") != "rising_edge":
        raise RhbdError(f"{where}: the flip-flop's arc must be rising_edge from {clock} to {output}")
    lines += [f"    pin ({output}) {{", "      direction : output;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;", '      function : "IQ";',
              f"      max_capacitance : {number(index[1][-1])};",
              "      timing () {", f'        related_pin : "{clock}";', "        timing_type : rising_edge;",
              "        timing_sense : non_unate;"]
    for group in TABLES:
        _table(lines, group, "delay_7x7", _grid(record, f"arc {clock} to {output} {group}", arc.get(group), index),
               index, "        ")
    lines.append("      }")
    if clear is not None:
        pin = named[2]
        sense = "positive_unate" if named[1] else "negative_unate"
        if (not isinstance(clear_arc, dict) or clear_arc.get("input") != pin or clear_arc.get("output") != output
                or clear_arc.get("type") != "clear" or clear_arc.get("sense") != sense):
            raise RhbdError(f"{where}: the flip-flop's second arc must be the {sense} clear from {pin} to {output}")
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : clear;",
                  f"        timing_sense : {sense};"]
        for group in ("cell_fall", "fall_transition"):
            table = _grid(record, f"arc {pin} to {output} {group}", clear_arc.get(group), index)
            _table(lines, group, "delay_7x7", table, index, "        ")
        lines.append("      }")
    lines += ["      internal_power () {", f'        related_pin : "{clock}";']
    for group, key in ENERGIES:
        _table(lines, group, "energy_7x7", _grid(record, f"arc {clock} to {output} {key}", arc.get(key), index),
               index, "        ")
    lines.append("      }")
    if clear is not None:
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        _table(lines, "fall_power", "energy_7x7",
               _grid(record, f"arc {pin} to {output} fall_energy_pj", clear_arc.get("fall_energy_pj"), index),
               index, "        ")
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def _clear_pin_lines(record, pin, low, clock, templates, index, where):
    """The clear pin: capacitance, own energy, recovery and removal against the clock, and its least pulse.

    The release of an active-low clear is its rise, and its pulse is a low one."""
    template, energy, constraints = templates
    release, pulse = ("rise_constraint", "fall_constraint") if low else ("fall_constraint", "rise_constraint")
    size = len(constraints)
    caps = record["inputs"][pin]
    try:
        rise, fall = caps["rise_capacitance_pf"], caps["fall_capacitance_pf"]
        lines = [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                 "      related_ground_pin : VSS;", f"      capacitance : {number((rise + fall) / 2)};",
                 f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]
    except (KeyError, TypeError, ValueError) as error:
        raise RhbdError(f"{where}: input {pin} capacitance is garbled ({error})") from None
    lines += _pin_energy(record, pin, caps, energy, index)

    for kind in RELEASES + ("min_pulse_width",):
        found = [entry for entry in record.get("constraints", []) if isinstance(entry, dict)
                 and entry.get("type") == kind and entry.get("pin") == pin]
        if len(found) != 1:
            raise RhbdError(f"{where}: expected one {kind} constraint of {pin}, found {len(found)}")
        related = pin if kind == "min_pulse_width" else clock
        if found[0].get("related") != related:
            raise RhbdError(f"{where}: {kind} of {pin} is related to {found[0].get('related')!r}, not {related}")
        group = pulse if kind == "min_pulse_width" else release
        if [name for name in ("rise_constraint", "fall_constraint") if name in found[0]] != [group]:
            raise RhbdError(f"{where}: {kind} of {pin} must hold {group} alone")
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
        if kind == "min_pulse_width":
            values = _vector(record, f"{kind} {group}", found[0][group], size)
            lines += [f"        {group} (pulse_{size}) {{", f'          index_1 ("{_row(constraints)}");',
                      f'          values ("{_row(values)}");', "        }"]
        else:
            table = _square(record, f"{kind} {group}", found[0][group], size)
            _table(lines, group, template, table, (constraints, constraints), "        ")
        lines.append("      }")
    lines.append("    }")
    return lines


def physical_lines(cell, area):
    lines = [f"  cell ({cell}) {{", f"    area : {number(area)};", "    dont_touch : true;",
             "    dont_use : true;"]
    _pg_pins(lines)
    lines.append("  }")
    return lines


def cell_area(build, cell):
    path = Path(build) / "cells" / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
        return round(record["width_um"] * record["height_um"], 6), record
    except FileNotFoundError:
        raise RhbdError(f"{cell}: device record {path} not found; build the cell first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RhbdError(f"{cell}: device record {path} is garbled ({error})") from None


def cell_flags(cell, source):
    """The cell-level flags that the recipe asks for."""
    path = Path(source) / cell / "cell.toml"
    head = rule_table._read_toml(path, f"{cell}: recipe").get("cell")
    if not isinstance(head, dict):
        raise RhbdError(f"{cell}: recipe {path} has no [cell] table")
    return ("dont_use",) if recipes.dont_use(head, cell, path) else ()


def write(corner, cells, build, path, source):
    """Write one corner's library from the records in build and the recipe flags (dont_use) in
    source; cells without logic (tap, fill) get area and supplies only."""
    name = corner_name(corner)
    index = constraints = None
    pulse = False
    body = []
    for cell in cells:
        area, device = cell_area(build, cell)
        flags = cell_flags(cell, source)
        if device.get("class") in ("welltap", "fill"):
            body += physical_lines(cell, area)
            continue
        record = read_record(Path(build) / "char" / corner["name"] / f"{cell}.json", cell, corner["name"])
        if abs(record["vdd"] - corner["vdd"]) > 1e-9 or abs(record["temp"] - corner["temp"]) > 1e-9:
            raise RhbdError(f"{cell} at {corner['name']}: record is for {record['vdd']} V, "
                            f"{record['temp']} C, not the corner's {corner['vdd']} V, {corner['temp']} C")
        mine = (tuple(record["index_transition_ns"]), tuple(record["index_load_pf"]))
        if index is None:
            index = mine
        elif mine != index:
            raise RhbdError(f"{cell} at {corner['name']}: index grid differs from the other cells'")
        if "ff" in record:
            mine = record.get("constraint_transition_ns")
            if constraints is not None and mine != constraints:
                raise RhbdError(f"{cell} at {corner['name']}: constraint index differs from the other flip-flops'")
            constraints = mine
            pulse = pulse or isinstance(record["ff"], dict) and "clear" in record["ff"]
            body += flop_lines(record, area, index, flags)
        else:
            body += cell_lines(record, area, index, flags)
    if index is None:
        raise RhbdError(f"{name}: no characterised cell")
    lines = _header(name, corner, index, constraints, pulse) + body + ["}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".lib.part")
    partial.write_text("\n".join(lines))
    partial.replace(path)
    return path


def corners(limits=rule_table.LIMITS):
    table = rule_table._read_toml(limits, "locked limits")
    found = table.get("corner", [])
    if not found:
        raise RhbdError(f"locked limits: {limits} has no [[corner]]")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.liberty")
    parser.add_argument("cells", nargs="+", help="cell names, in library order")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder")
    parser.add_argument("--source", default=str(ROOT / "cells"), help="folder of the cell recipes")
    args = parser.parse_args(argv)
    try:
        found = corners()
        paths = [Path(args.build) / "lib" / f"{corner_name(corner)}.lib" for corner in found]
        for path in paths:
            path.unlink(missing_ok=True)
        for corner, path in zip(found, paths):
            write(corner, args.cells, args.build, path, args.source)
            print(f"rhbd.liberty: {path}")
    except RhbdError as error:
        print(f"rhbd.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
