# ----------------------------------------------------------------------------
# test_lclayout_trial.py  lclayout trial without lclayout
# ----------------------------------------------------------------------------
import json

import pytest

from rhbd import RhbdError, lclayout_tech, rules
from rhbd import lclayout_trial as trial

KIT = """\
* trial cell
.subckt CELL A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends CELL
"""


# ----------------------------------------------------------------------------
# Model names
# ----------------------------------------------------------------------------

def test_kit_models_map_and_map_back():
    renamed = trial.to_lclayout(KIT, "CELL")
    assert "MN0 Y A VSS VSS NMOS w=0.74u l=0.13u" in renamed
    assert "MP0 Y A VDD VDD PMOS w=1.12u l=0.13u" in renamed
    assert "sg13_lv" not in renamed
    assert trial.to_kit(renamed, "CELL") == KIT


@pytest.mark.parametrize("cell", sorted(trial.NETLISTS))
def test_trial_netlists_map_back(cell):
    text = trial.NETLISTS[cell]
    assert trial.to_kit(trial.to_lclayout(text, cell), cell) == text


def test_continued_device_line_maps():
    text = KIT.replace("sg13_lv_nmos w=0.74u", "sg13_lv_nmos\n+ w=0.74u")
    assert "MN0 Y A VSS VSS NMOS w=0.74u l=0.13u" in trial.to_lclayout(text, "CELL")


def test_unknown_model_is_refused():
    text = KIT.replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(RhbdError, match="CELL: device MN0: unknown device model 'nokit_nmos'"):
        trial.to_lclayout(text, "CELL")


def test_kit_model_is_refused_on_the_way_back():
    with pytest.raises(RhbdError, match="CELL: device MP0: unknown device model 'sg13_lv_pmos'"):
        trial.to_kit(KIT.replace("sg13_lv_nmos", "NMOS"), "CELL")


def test_empty_netlist_is_refused():
    with pytest.raises(RhbdError, match="CELL: netlist has no subcircuit CELL"):
        trial.to_lclayout("", "CELL")


def test_subcircuit_without_devices_is_refused():
    with pytest.raises(RhbdError, match="CELL: subcircuit CELL holds no device"):
        trial.to_lclayout(".subckt CELL A Y VDD VSS\n.ends CELL\n", "CELL")


def test_other_subcircuit_only_is_refused():
    with pytest.raises(RhbdError, match="OTHER: netlist has no subcircuit OTHER"):
        trial.to_lclayout(KIT, "OTHER")


def test_device_without_model_is_refused():
    text = KIT.replace("VSS VSS sg13_lv_nmos", "VSS sg13_lv_nmos")
    with pytest.raises(RhbdError, match="CELL: device MN0: expected four nets and a model"):
        trial.to_lclayout(text, "CELL")


def test_resistor_is_refused():
    text = KIT.replace(".ends", "R0 A Y 1k\n.ends")
    with pytest.raises(RhbdError, match="CELL: element R0 is not a transistor"):
        trial.to_lclayout(text, "CELL")


# ----------------------------------------------------------------------------
# Unit width of the technology file
# ----------------------------------------------------------------------------

def test_unit_width_is_written(tmp_path):
    path = lclayout_tech.write(tmp_path / "tech.py", unit=0.96)
    assert "unit_cell_width = 960\n" in path.read_text()


def test_site_width_is_the_default_unit(tmp_path):
    path = lclayout_tech.write(tmp_path / "tech.py")
    assert "unit_cell_width = 480\n" in path.read_text()


@pytest.mark.parametrize("unit", [0.961, 0.72, 0.0])
def test_unit_width_off_the_sites_is_refused(unit):
    with pytest.raises(RhbdError, match=f"lclayout unit width {unit} is not a whole number"):
        lclayout_tech.template(rules.load(), unit)


# ----------------------------------------------------------------------------
# Template check
# ----------------------------------------------------------------------------

def draw(path, boxes):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CELL")
    for (number, datatype), box in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


BOUNDARY = lclayout_tech.KIT_LAYERS["prBoundary"]


@pytest.fixture(scope="module")
def rule_table():
    return rules.load()


def test_width_on_the_sites_passes(tmp_path, rule_table):
    gds = draw(tmp_path / "cell.gds", [(BOUNDARY, (0, 0, 0.96, 5.88))])
    assert not [fault for fault in trial.template_faults(gds, rule_table) if "cell width" in fault]


def test_width_just_off_the_sites_is_a_fault(tmp_path, rule_table):
    gds = draw(tmp_path / "cell.gds", [(BOUNDARY, (0, 0, 0.97, 5.88))])
    assert "cell width 0.970 is not a multiple of 0.48" in trial.template_faults(gds, rule_table)


def test_layer_outside_the_kit_map_is_a_fault(tmp_path, rule_table):
    gds = draw(tmp_path / "cell.gds", [(BOUNDARY, (0, 0, 0.96, 5.88)), ((63, 0), (0, 0, 0.2, 0.2))])
    assert "layer 63/0 is not a kit layer of the template" in trial.template_faults(gds, rule_table)


PIN = lclayout_tech.KIT_LAYERS["Metal1.pin"]


def pin_faults(tmp_path, rule_table, box):
    gds = draw(tmp_path / "cell.gds", [(BOUNDARY, (0, 0, 0.96, 5.88)), (PIN, box)])
    return [fault for fault in trial.template_faults(gds, rule_table) if fault.startswith("pin ")]


def test_pin_at_the_limits_passes(tmp_path, rule_table):
    assert pin_faults(tmp_path, rule_table, (0.11, 2.30, 0.37, 3.14)) == []


def test_pin_just_short_is_a_fault(tmp_path, rule_table):
    assert pin_faults(tmp_path, rule_table, (0.11, 2.30, 0.37, 3.13)) == ["pin at x 0.240 is 0.830 long"]


def test_pin_just_narrow_is_a_fault(tmp_path, rule_table):
    assert pin_faults(tmp_path, rule_table, (0.115, 2.30, 0.365, 3.14)) == ["pin at x 0.240 is 0.250 wide"]


def test_pin_off_the_track_is_a_fault(tmp_path, rule_table):
    faults = pin_faults(tmp_path, rule_table, (0.12, 2.30, 0.38, 3.14))
    assert faults == ["pin at x 0.250 is off the Metal2 tracks"]


def test_missing_boundary_is_a_fault(tmp_path, rule_table):
    gds = draw(tmp_path / "cell.gds", [(lclayout_tech.KIT_LAYERS["Metal1"], (0, 0, 0.2, 0.2))])
    assert trial.template_faults(gds, rule_table) == ["no prBoundary"]


def test_garbled_layout_fails(tmp_path, rule_table):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"not a stream")
    with pytest.raises(RuntimeError):
        trial.template_faults(gds, rule_table)


def test_missing_layout_fails(tmp_path, rule_table):
    with pytest.raises(RuntimeError):
        trial.template_faults(tmp_path / "absent.gds", rule_table)


# ----------------------------------------------------------------------------
# Kit DRC report
# ----------------------------------------------------------------------------

def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "fail", "items": items}}}))
    return path


def passed(name):
    return {"name": name, "status": "pass", "text": "no violation"}


def failed(name, count):
    return {"name": name, "status": "fail", "text": f"KLayout: {count} of 'rule text' at (0.1, 0.2)"}


def test_clean_cells_read_as_clean(tmp_path):
    path = report(tmp_path, [passed("CELL"), passed("rhbd_tap")])
    assert trial.drc_counts(path, ["CELL", "rhbd_tap"]) == {"CELL": {}, "rhbd_tap": {}}


def test_rule_counts_are_read(tmp_path):
    path = report(tmp_path, [failed("CELL/pSD.c", 4), failed("CELL/M1.d", 1), failed("rhbd_tap/NW.b", 2)])
    assert trial.drc_counts(path, ["CELL", "rhbd_tap"]) == {"CELL": {"pSD.c": 4, "M1.d": 1},
                                                           "rhbd_tap": {"NW.b": 2}}


def test_unparsed_item_fails(tmp_path):
    path = report(tmp_path, [{"name": "CELL/pSD.c", "status": "fail", "text": "deck crashed"},
                             passed("rhbd_tap")])
    with pytest.raises(RhbdError, match="cannot read drc item 'CELL/pSD.c'"):
        trial.drc_counts(path, ["CELL", "rhbd_tap"])


def test_failed_cell_without_rule_fails(tmp_path):
    path = report(tmp_path, [{"name": "CELL", "status": "fail", "text": "no layout"}, passed("rhbd_tap")])
    with pytest.raises(RhbdError, match="cannot read drc item 'CELL'"):
        trial.drc_counts(path, ["CELL", "rhbd_tap"])


def test_cell_missing_from_report_fails(tmp_path):
    path = report(tmp_path, [passed("rhbd_tap")])
    with pytest.raises(RhbdError, match="no drc result for CELL"):
        trial.drc_counts(path, ["CELL", "rhbd_tap"])


def test_foreign_cell_in_report_fails(tmp_path):
    path = report(tmp_path, [passed("CELL"), passed("rhbd_tap"), passed("nokit_inv")])
    with pytest.raises(RhbdError, match="drc item 'nokit_inv' names no trial cell"):
        trial.drc_counts(path, ["CELL", "rhbd_tap"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(RhbdError, match="has no drc result"):
        trial.drc_counts(tmp_path / "report.json", ["CELL"])


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(RhbdError, match="has no drc result"):
        trial.drc_counts(path, ["CELL"])


def test_report_without_drc_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"lvs": {"items": []}}}))
    with pytest.raises(RhbdError, match="has no drc result"):
        trial.drc_counts(path, ["CELL"])


# ----------------------------------------------------------------------------
# lclayout log lines
# ----------------------------------------------------------------------------

LOG = """\
2026-01-02 03:04:05      drc_cleaner    ERROR: UNSAT: Constraints not satisfiable.
2026-01-02 03:04:05       standalone     INFO: LVS result: FAILED
2026-01-02 03:04:05       standalone    ERROR: LVS check failed!
"""


def test_error_line_drops_the_time_stamp():
    assert trial.last_line(LOG) == "standalone ERROR: LVS check failed!"
    assert trial.error_lines(LOG) == ["drc_cleaner ERROR: UNSAT: Constraints not satisfiable.",
                                      "standalone ERROR: LVS check failed!"]


def test_traceback_line_is_kept_whole():
    text = "Traceback (most recent call last):\nAssertionError: Nets without terminals.\n"
    assert trial.last_line(text) == "AssertionError: Nets without terminals."


def test_lvs_result_is_read():
    assert trial.lvs_result(LOG) == "failed"
    assert trial.lvs_result(LOG.replace("FAILED", "SUCCESS")) == "success"
    assert trial.lvs_result("") == "not reached"
