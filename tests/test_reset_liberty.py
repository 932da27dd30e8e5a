# ----------------------------------------------------------------------------
# test_reset_liberty.py  Liberty, Verilog and kit figures of a clear pin
# ----------------------------------------------------------------------------
import json
import re
import shutil
import subprocess

import pytest

from rhbd import RhbdError, compare, liberty, verilog

TRANSITIONS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINTS = [0.0186, 0.3294, 1.263]
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def square(offset, size=7, step=0.1):
    return [[round(offset + step * row + 0.01 * column, 6) for column in range(size)] for row in range(size)]


def reset_record(low=True):
    pin = "RESET_B" if low else "RESET"
    idle, release, pulse = (pin, "rise", "fall") if low else (f"!{pin}", "fall", "rise")
    return {
        "generator": "rhbd.characterise", "cell": "case_dffr", "corner": "tt", "process": "tt", "vdd": 1.2,
        "temp": 25.0, "index_transition_ns": TRANSITIONS, "index_load_pf": LOADS,
        "constraint_transition_ns": CONSTRAINTS,
        "ff": {"clocked_on": "CLK", "next_state": "D", "clear": f"!{pin}" if low else pin},
        "inputs": {"CLK": {"clock": True, "rise_capacitance_pf": 0.003, "fall_capacitance_pf": 0.0034,
                           "rise_energy_pj": [0.02] * 7, "fall_energy_pj": [0.01] * 7},
                   "D": {"rise_capacitance_pf": 0.0036, "fall_capacitance_pf": 0.0037},
                   pin: {"clear": True, "rise_capacitance_pf": 0.005, "fall_capacitance_pf": 0.006,
                         "rise_energy_pj": [0.001] * 7, "fall_energy_pj": [0.008] * 7}},
        "outputs": {"Q": {"function": "IQ"}},
        "arcs": [{"input": "CLK", "output": "Q", "type": "rising_edge", "sense": "non_unate",
                  "cell_rise": square(0.3), "rise_transition": square(0.03), "cell_fall": square(0.31),
                  "fall_transition": square(0.04), "rise_energy_pj": square(0.05), "fall_energy_pj": square(0.04)},
                 {"input": pin, "output": "Q", "type": "clear", "sense": "positive_unate" if low else "negative_unate",
                  "cell_fall": square(0.5), "fall_transition": square(0.06), "fall_energy_pj": square(0.07)}],
        "constraints": [{"pin": "D", "related": "CLK", "type": "setup_rising",
                         "rise_constraint": square(0.4, 3), "fall_constraint": square(0.7, 3)},
                        {"pin": "D", "related": "CLK", "type": "hold_rising",
                         "rise_constraint": square(-0.1, 3), "fall_constraint": square(-0.4, 3)},
                        {"pin": pin, "related": "CLK", "type": "recovery_rising",
                         f"{release}_constraint": square(0.2, 3, 0.2)},
                        {"pin": pin, "related": "CLK", "type": "removal_rising",
                         f"{release}_constraint": square(-0.3, 3, -0.1)},
                        {"pin": pin, "related": pin, "type": "min_pulse_width",
                         f"{pulse}_constraint": [0.1, 0.4, 0.9]}],
        "leakage": [{"when": f"{idle}&!Q", "power_pw": 1900.0}, {"when": f"{idle}&Q", "power_pw": 1800.0},
                    {"when": f"!{pin}" if low else pin, "power_pw": 2300.0}],
    }


@pytest.fixture
def write(tmp_path):
    def make(record):
        (tmp_path / "char" / "tt").mkdir(parents=True, exist_ok=True)
        (tmp_path / "cells").mkdir(exist_ok=True)
        (tmp_path / "recipes" / "case_dffr").mkdir(parents=True, exist_ok=True)
        (tmp_path / "char" / "tt" / "case_dffr.json").write_text(json.dumps(record))
        (tmp_path / "cells" / "case_dffr.json").write_text(json.dumps({"width_um": 49.44, "height_um": 5.88}))
        (tmp_path / "recipes" / "case_dffr" / "cell.toml").write_text('[cell]\nfunction = ""\n')
        return liberty.write(CORNER, ["case_dffr"], tmp_path, tmp_path / "lib" / "out.lib", tmp_path / "recipes")
    return make


def pins_of(path):
    (cell,) = liberty.parse(path).children("cell")
    return cell, {pin.args[0]: pin for pin in cell.children("pin")}


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_clear_pin_arc_and_limits_are_written(write):
    path = write(reset_record())
    cell, pins = pins_of(path)
    assert cell.children("ff")[0].attributes["clear"] == "!RESET_B"
    assert [group.attributes["when"] for group in cell.children("leakage_power")] == ["RESET_B&!Q", "RESET_B&Q",
                                                                                       "!RESET_B"]
    reset = pins["RESET_B"]
    assert (reset.attributes["capacitance"], reset.attributes["rise_capacitance"]) == ("0.0055", "0.005")
    timings = {timing.attributes["timing_type"]: timing for timing in reset.children("timing")}
    assert list(timings) == ["recovery_rising", "removal_rising", "min_pulse_width"]
    assert [group.kind for group in timings["recovery_rising"].groups] == ["rise_constraint"]
    assert timings["min_pulse_width"].attributes["related_pin"] == "RESET_B"
    assert timings["min_pulse_width"].children("fall_constraint")[0].complex["values"] == [["0.1, 0.4, 0.9"]]
    arcs = {timing.attributes["related_pin"]: timing for timing in pins["Q"].children("timing")}
    assert (arcs["RESET_B"].attributes["timing_type"], arcs["RESET_B"].attributes["timing_sense"]) == \
        ("clear", "positive_unate")
    assert [group.kind for group in arcs["RESET_B"].groups] == ["cell_fall", "fall_transition"]
    powers = {power.attributes["related_pin"]: power for power in pins["Q"].children("internal_power")}
    assert [group.kind for group in powers["RESET_B"].groups] == ["fall_power"]
    text = path.read_text()
    assert "lu_table_template (pulse_3) {\n    variable_1 : constrained_pin_transition;" in text


def test_active_high_clear_releases_on_its_fall(write):
    _, pins = pins_of(write(reset_record(low=False)))
    timings = {timing.attributes["timing_type"]: timing for timing in pins["RESET"].children("timing")}
    assert [group.kind for group in timings["removal_rising"].groups] == ["fall_constraint"]
    assert [group.kind for group in timings["min_pulse_width"].groups] == ["rise_constraint"]
    clear = [timing for timing in pins["Q"].children("timing") if timing.attributes["related_pin"] == "RESET"]
    assert clear[0].attributes["timing_sense"] == "negative_unate"


def test_opensta_and_yosys_read_the_clear_without_warning(write, tmp_path):
    path = write(reset_record())
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell case_dffr\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0 and not re.search(r"(?im)^\[?(warning|error)", said), said
    assert re.search(r"CLK -> RESET_B\s+recovery", said) and re.search(r"RESET_B -> Q\s+Reg Set/Clr", said), said
    yosys = subprocess.run(["yosys", "-q", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True,
                           timeout=120)
    assert yosys.returncode == 0 and not yosys.stdout.strip() and not yosys.stderr.strip(), yosys.stdout + yosys.stderr


def changed(edit):
    record = reset_record()
    edit(record)
    return record


@pytest.mark.parametrize("edit, message", [
    (lambda record: record["ff"].update(clear="RESET_B&CLK"), "clear 'RESET_B&CLK' is not an input pin"),
    (lambda record: record["ff"].update(clear="!RST_B"), "clear '!RST_B' is not an input pin"),
    (lambda record: record["constraints"].pop(3), "expected one removal_rising constraint of RESET_B, found 0"),
    (lambda record: record["constraints"][2].update(fall_constraint=square(0.2, 3)),
     "recovery_rising of RESET_B must hold rise_constraint alone"),
    (lambda record: record["constraints"][4].update(related="CLK"), "min_pulse_width of RESET_B is related to 'CLK'"),
    (lambda record: record["constraints"][4].update(fall_constraint=[0.1, 0.4]),
     "min_pulse_width fall_constraint is not a list of 3"),
    (lambda record: record["arcs"][1].update(sense="negative_unate"), "second arc must be the positive_unate clear"),
    (lambda record: record["arcs"].pop(1), "flip-flop record is garbled"),
    (lambda record: record["leakage"].pop(2), "leakage states are .* not RESET_B&Q, RESET_B&!Q and !RESET_B"),
    (lambda record: record["arcs"][1]["cell_fall"].pop(), "arc RESET_B to Q cell_fall is not a 7 x 7 table"),
    (lambda record: record["inputs"]["RESET_B"].pop("fall_energy_pj"), "pin RESET_B fall_energy_pj is not a list"),
])
def test_garbled_clear_record_fails(write, edit, message):
    with pytest.raises(RhbdError, match=message):
        write(changed(edit))


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

FRACTION = (0.0966 - 0.0186) / (0.3294 - 0.0186)


def test_verilog_clears_asynchronously_with_limits_from_the_tables(write):
    text = "\n".join(verilog.module(liberty.parse(write(reset_record())).children("cell")[0]))
    assert "module case_dffr (CLK, D, RESET_B, Q);" in text and "  input  RESET_B;" in text
    assert ("always @(posedge CLK or negedge RESET_B)\n    if (!RESET_B)\n      Q <= 1'b0;\n    else\n"
            "      Q <= D;") in text

    # Table entries at 0.0966 ns and 0.0234 pF, and constraints interpolated to 0.0966 ns on both axes
    assert "(negedge RESET_B => (Q +: 1'b0)) = (0.610, 0.610);" in text
    recovery = 0.2 + (0.2 + 0.01) * FRACTION
    removal = -0.3 + (-0.1 + 0.01) * FRACTION
    assert f"$recovery(posedge RESET_B, posedge CLK, {recovery:.3f});" in text
    assert f"$removal(posedge RESET_B, posedge CLK, {removal:.3f});" in text
    assert f"$width(negedge RESET_B, {0.1 + 0.3 * FRACTION:.3f});" in text


def test_verilog_of_an_active_high_clear(write):
    text = "\n".join(verilog.module(liberty.parse(write(reset_record(low=False))).children("cell")[0]))
    assert "always @(posedge CLK or posedge RESET)\n    if (RESET)" in text
    assert "$recovery(negedge RESET, posedge CLK," in text and "$width(posedge RESET," in text


def test_verilog_without_removal_fails(write, tmp_path):
    text = write(reset_record()).read_text().replace("removal_rising", "min_pulse_width")
    path = tmp_path / "edited.lib"
    path.write_text(text)
    with pytest.raises(RhbdError, match="expected one removal_rising group on RESET_B related to CLK, found 0"):
        verilog.module(liberty.parse(path).children("cell")[0])


def test_verilog_model_clears_in_simulation(write, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    model = tmp_path / "model.v"
    verilog.write(write(reset_record()), model)
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
  reg CLK = 0, D = 1, RESET_B = 1;
  wire Q;
  case_dffr dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));
  initial begin
    #5 CLK = 1; #5 CLK = 0; #1 $display("stored %b", Q);
    RESET_B = 0; #1 $display("cleared %b", Q);
    #4 CLK = 1; #1 $display("held %b", Q);
    CLK = 0; #2 RESET_B = 1; #3 CLK = 1; #1 $display("taken %b", Q);
    $finish;
  end
endmodule
""")
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(model), str(bench)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    assert run.stdout.split("\n")[:4] == ["stored 1", "cleared 0", "held 0", "taken 1"], run.stdout


# ----------------------------------------------------------------------------
# Kit comparison figures
# ----------------------------------------------------------------------------

def test_figures_of_a_clear_flop(write):
    cell, _ = pins_of(write(reset_record()))
    found = compare.figures(cell)
    assert found["RESET_B capacitance (fF)"] == pytest.approx(5.5)
    assert found["RESET_B recovery to CLK, RESET_B rise (ps)"] == pytest.approx((0.2 + 0.21 * FRACTION) * 1000)
    assert found["RESET_B removal to CLK, RESET_B rise (ps)"] == pytest.approx((-0.3 - 0.09 * FRACTION) * 1000)
    assert found["RESET_B to Q fall delay (ps)"] == pytest.approx(610.0)
    assert found["RESET_B to Q fall transition (ps)"] == pytest.approx(170.0)
    assert "RESET_B recovery to CLK, RESET_B fall (ps)" not in found


def test_figures_refuse_a_release_without_a_table(write, tmp_path):
    text = write(reset_record()).read_text()
    start = text.index("timing_type : removal_rising;")
    end = text.index("timing () {", start)
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + "timing_type : removal_rising;\n      }\n      " + text[end:])
    with pytest.raises(RhbdError, match="removal of RESET_B: no rise_constraint or fall_constraint"):
        compare.figures(liberty.parse(path).children("cell")[0])

