# ----------------------------------------------------------------------------
# test_liberty.py  Liberty and Verilog writers
# ----------------------------------------------------------------------------
import json
import math

import pytest

from rhbd import ROOT, RhbdError, liberty, netlist, recipe as recipe_reader, verilog

TRANSITIONS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def table(offset):
    return [[round(offset + 0.1 * row + 0.01 * column, 6) for column in range(7)] for row in range(7)]


def record(cell="case_nand2", **changes):
    arcs = [{"input": pin, "output": "Y", "sense": "negative_unate", "side_states": [{}], "slowest": {},
             "cell_rise": table(1.0 + shift), "rise_transition": table(2.0 + shift),
             "cell_fall": table(3.0 + shift), "fall_transition": table(4.0 + shift),
             "rise_energy_pj": table(0.5), "fall_energy_pj": table(0.25)}
            for pin, shift in (("A", 0.0), ("B", 0.001))]
    data = {"generator": "rhbd.characterise", "cell": cell, "corner": "tt", "process": "tt",
            "vdd": 1.2, "temp": 25.0, "netlist": f"build/extracted/{cell}.spice",
            "index_transition_ns": TRANSITIONS, "index_load_pf": LOADS,
            "inputs": {"A": {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.004},
                       "B": {"rise_capacitance_pf": 0.003, "fall_capacitance_pf": 0.003}},
            "outputs": {"Y": {"function": "!(A&B)"}}, "arcs": arcs,
            "leakage": [{"state": {"A": a, "B": b}, "when": f"{'' if a else '!'}A&{'' if b else '!'}B",
                         "power_pw": 10.0 * (1 + 2 * a + b)} for a in (0, 1) for b in (0, 1)]}
    data.update(changes)
    return data


@pytest.fixture
def build(tmp_path):
    def make(records, physical=("case_tap",)):
        (tmp_path / "char" / "tt").mkdir(parents=True, exist_ok=True)
        (tmp_path / "cells").mkdir(exist_ok=True)
        for data in records:
            (tmp_path / "char" / "tt" / f"{data['cell']}.json").write_text(json.dumps(data))
            device = {"width_um": 2.88, "height_um": 5.88, "class": "core"}
            (tmp_path / "cells" / f"{data['cell']}.json").write_text(json.dumps(device))
        for cell in physical:
            device = {"width_um": 0.48, "height_um": 5.88, "class": "welltap"}
            (tmp_path / "cells" / f"{cell}.json").write_text(json.dumps(device))
        return tmp_path
    return make


def write(folder, cells=("case_nand2", "case_tap")):
    source = recipes(folder, {cell: "" for cell in cells})
    return liberty.write(CORNER, list(cells), folder, folder / "lib" / "out.lib", source)


def test_library_is_named_after_the_corner():
    assert liberty.corner_name({"name": "ss", "vdd": 1.08, "temp": 125}) == "rhbd_ss_1p08V_125C"
    assert liberty.corner_name(CORNER) == "rhbd_tt_1p20V_25C"


def test_written_library_holds_tables_leakage_and_area(build):
    text = write(build([record()])).read_text()
    assert "library (rhbd_tt_1p20V_25C)" in text
    assert "area : 16.9344;" in text
    assert "cell_leakage_power : 25;" in text
    assert 'when : "A&!B";' in text and "value : 30;" in text
    assert "rise_capacitance : 0.002;" in text and "capacitance : 0.003;" in text
    assert '"1.1, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16"' in text


def test_physical_cell_has_area_and_supplies_only(build):
    text = write(build([record()])).read_text()
    tap = text[text.index("cell (case_tap)"):]
    assert "area : 2.8224;" in tap and "dont_use : true;" in tap and "    pin (" not in tap


def test_missing_record_fails(build):
    folder = build([])
    (folder / "cells" / "case_nand2.json").write_text(json.dumps({"width_um": 1, "height_um": 1}))
    with pytest.raises(RhbdError, match="case_nand2 at tt: characterisation record .* not found"):
        write(folder)
    assert not (folder / "lib" / "out.lib").exists()


def test_garbled_record_fails(build):
    folder = build([record()])
    (folder / "char" / "tt" / "case_nand2.json").write_text("{ not json")
    with pytest.raises(RhbdError, match="case_nand2 at tt: record .* is garbled"):
        write(folder)


def test_short_table_fails(build):
    data = record()
    data["arcs"][1]["cell_fall"] = data["arcs"][1]["cell_fall"][:6]
    with pytest.raises(RhbdError, match="arc B to Y cell_fall is not a 7 x 7 table"):
        write(build([data]))


def test_nan_in_a_table_fails(build):
    data = record()
    data["arcs"][0]["fall_energy_pj"][3][3] = math.nan
    with pytest.raises(RhbdError, match="arc A to Y fall_energy_pj: not a finite number"):
        write(build([data]))


def test_record_of_another_corner_fails(build):
    with pytest.raises(RhbdError, match="record is for 1.08 V"):
        write(build([record(vdd=1.08)]))


def test_records_on_different_grids_fail(build):
    other = record("case_other", index_load_pf=[0.002] + LOADS[1:])
    with pytest.raises(RhbdError, match="case_other at tt: index grid differs"):
        write(build([record(), other]), ("case_nand2", "case_other", "case_tap"))


def test_arc_from_an_unknown_input_fails(build):
    data = record()
    data["arcs"][0]["input"] = "C"
    with pytest.raises(RhbdError, match="arc to Y names input 'C'"):
        write(build([data]))


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def test_specify_takes_rise_and_fall_at_the_stated_point(build, tmp_path):
    path = write(build([record()]))
    text = verilog.write(path, tmp_path / "rhbd.v").read_text()
    assert "module case_nand2 (A, B, Y);" in text
    assert "assign Y = ~(A & B);" in text
    assert "(A => Y) = (1.110, 3.110);" in text
    assert "(B => Y) = (1.111, 3.111);" in text
    assert "module case_tap ();" in text


def test_tie_function_becomes_a_constant():
    assert verilog.expression("1", "case_tie") == "1'b1"
    assert verilog.expression("!(A1&A2)|B1", "case") == "~(A1 & A2) | B1"


def test_unknown_function_operator_fails():
    with pytest.raises(RhbdError, match="cannot turn function 'A\\+B' into Verilog"):
        verilog.expression("A+B", "case")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) {\n  cell (y) {\n    area : 1;\n")
    with pytest.raises(RhbdError, match="expected '}'"):
        verilog.write(path, tmp_path / "out.v")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RhbdError, match="cannot read"):
        verilog.write(tmp_path / "none.lib", tmp_path / "out.v")


# ----------------------------------------------------------------------------
# Recipe flags
# ----------------------------------------------------------------------------

def recipes(folder, cells):
    for cell, line in cells.items():
        (folder / "recipes" / cell).mkdir(parents=True, exist_ok=True)
        (folder / "recipes" / cell / "cell.toml").write_text(f'[cell]\nfunction = ""\n{line}\n')
    return folder / "recipes"


def cell_text(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    return text[start:text.index("\n  }\n", start)]


def write_with(folder, source, cells=("case_nand2", "case_tap")):
    return liberty.write(CORNER, list(cells), folder, folder / "lib" / "out.lib", source)


def flop_record(cell):
    square = [[0.1] * 7 for _ in range(7)]
    constraint = [[0.05] * 3 for _ in range(3)]
    return {
        "generator": "rhbd.characterise", "cell": cell, "corner": "tt", "process": "tt", "vdd": 1.2,
        "temp": 25.0, "index_transition_ns": TRANSITIONS, "index_load_pf": LOADS,
        "constraint_transition_ns": [0.0186, 0.3294, 1.263], "ff": {"clocked_on": "CLK", "next_state": "D"},
        "inputs": {"CLK": {"rise_capacitance_pf": 0.003, "fall_capacitance_pf": 0.003,
                           "rise_energy_pj": [0.02] * 7, "fall_energy_pj": [0.01] * 7},
                   "D": {"rise_capacitance_pf": 0.004, "fall_capacitance_pf": 0.004}},
        "outputs": {"Q": {"function": "IQ"}},
        "arcs": [{"input": "CLK", "output": "Q", "type": "rising_edge", "sense": "non_unate",
                  "cell_rise": square, "rise_transition": square, "cell_fall": square,
                  "fall_transition": square, "rise_energy_pj": square, "fall_energy_pj": square}],
        "constraints": [{"pin": "D", "related": "CLK", "type": kind,
                         "rise_constraint": constraint, "fall_constraint": constraint}
                        for kind in ("setup_rising", "hold_rising")],
        "leakage": [{"when": "!Q", "power_pw": 1900.0}, {"when": "Q", "power_pw": 1800.0}],
    }


def test_recipe_dont_use_marks_the_cell(build):
    folder = build([record()])
    source = recipes(folder, {"case_nand2": "dont_use = true", "case_tap": ""})
    text = write_with(folder, source).read_text()
    assert "    dont_use : true;" in cell_text(text, "case_nand2")
    cell = liberty.parse(folder / "lib" / "out.lib").children("cell")[0]
    assert cell.args == ["case_nand2"] and cell.attributes["dont_use"] == "true"


@pytest.mark.parametrize("line", ["", "dont_use = false"])
def test_recipe_without_dont_use_leaves_the_cell_usable(build, line):
    folder = build([record()])
    source = recipes(folder, {"case_nand2": line, "case_tap": ""})
    text = write_with(folder, source).read_text()
    assert "dont_use" not in cell_text(text, "case_nand2")


def test_only_the_reference_flop_is_dont_use(build):
    folder = build([flop_record("rhbd_dffdice_x1"), flop_record("rhbd_dffdicecom_x1")], physical=())
    for order in (("rhbd_dffdice_x1", "rhbd_dffdicecom_x1"), ("rhbd_dffdicecom_x1", "rhbd_dffdice_x1")):
        text = write_with(folder, ROOT / "cells", order).read_text()
        assert "    dont_use : true;" in cell_text(text, "rhbd_dffdicecom_x1")
        assert "dont_use" not in cell_text(text, "rhbd_dffdice_x1")
        assert "    ff (IQ, IQN) {" in cell_text(text, "rhbd_dffdicecom_x1")


@pytest.mark.parametrize("line", ['dont_use = "true"', "dont_use = 1", "dont_use = [true]"])
def test_garbled_dont_use_fails(build, line):
    folder = build([record()])
    source = recipes(folder, {"case_nand2": line, "case_tap": ""})
    with pytest.raises(RhbdError, match="case_nand2: recipe .* cell.dont_use must be true or false"):
        write_with(folder, source)
    assert not (folder / "lib" / "out.lib").exists()


def test_missing_recipe_fails(build):
    folder = build([record()])
    source = recipes(folder, {"case_nand2": "dont_use = true"})
    with pytest.raises(RhbdError, match="case_tap: recipe: file .* not found"):
        write_with(folder, source)


def read_case_recipe(case_root, line):
    root = case_root(edit=lambda name, text: text.replace("drive    = 1", f"drive    = 1\n{line}"))
    folder = root / "cells" / "case_inv"
    subckt = netlist.read(folder / "case_inv.spice", "case_inv")
    return recipe_reader.read(folder / "cell.toml", "case_inv", subckt)


@pytest.mark.parametrize("line, barred", [("dont_use = true", True), ("dont_use = false", False), ("", False)])
def test_recipe_reader_takes_dont_use(case_root, line, barred):
    assert read_case_recipe(case_root, line).dont_use is barred


def test_recipe_reader_refuses_a_garbled_dont_use(case_root):
    with pytest.raises(RhbdError, match="cell.dont_use must be true or false, not 'yes'"):
        read_case_recipe(case_root, 'dont_use = "yes"')
