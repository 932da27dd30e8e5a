# ----------------------------------------------------------------------------
# test_rules.py  rule table loader
# ----------------------------------------------------------------------------
import json

import pytest

from rhbd import RhbdError, kit_dir, rules
from rhbd.rules import KIT_RULES


def kit_value(key):
    return json.loads((kit_dir() / KIT_RULES).read_text())["drc_rules"][key]


def test_table_loads_with_kit_values():
    table = rules.load()
    assert table.kit["M1_b"] == kit_value("M1_b")
    assert table.hard["device_to_ring"] == 0.36
    assert table.pair_spacing == 2.5


def test_hardening_at_kit_minimum_passes(rule_copy):
    edge = kit_value("Gat_b")
    path = rule_copy("value = 0.36\nkit   = \"Gat_b\"", f"value = {edge}\nkit   = \"Gat_b\"")
    assert rules.load(path).hard["gate_space_stacked"] == edge


def test_hardening_just_below_kit_minimum_fails(rule_copy):
    below = round(kit_value("Gat_b") - 0.005, 3)
    path = rule_copy("value = 0.36\nkit   = \"Gat_b\"", f"value = {below}\nkit   = \"Gat_b\"")
    with pytest.raises(RhbdError, match="hardening.gate_space_stacked .* below the kit minimum"):
        rules.load(path)


def test_contacted_pitch_sum_just_below_fails(rule_copy):
    bound = kit_value("Gat_a") + kit_value("Cnt_a") + 2 * kit_value("Cnt_f")
    path = rule_copy("value = 0.60", f"value = {round(bound - 0.005, 3)}")
    with pytest.raises(RhbdError, match="gate_pitch_contacted"):
        rules.load(path)


def test_tie_reach_just_past_kit_maximum_fails(rule_copy):
    path = rule_copy("value = 6.0", f"value = {kit_value('LU_d') + 0.005}")
    with pytest.raises(RhbdError, match="ring_tie_reach .* exceeds the kit maximum"):
        rules.load(path)


def test_tie_reach_at_kit_maximum_passes(rule_copy):
    path = rule_copy("value = 6.0", f"value = {kit_value('LU_d')}")
    assert rules.load(path).hard["ring_tie_reach"] == kit_value("LU_d")


def test_missing_key_is_named(rule_copy):
    path = rule_copy("cross_width        = 0.36\n", "")
    with pytest.raises(RhbdError, match="missing key rings.cross_width"):
        rules.load(path)


def test_missing_section_is_named(rule_copy):
    path = rule_copy("[zones]", "[zone_typo]")
    with pytest.raises(RhbdError, match=r"missing section \[zones\]"):
        rules.load(path)


def test_garbled_table_fails(rule_copy):
    path = rule_copy("[site]", "[site")
    with pytest.raises(RhbdError, match="garbled"):
        rules.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RhbdError, match="not found"):
        rules.load(tmp_path / "absent.toml")


def test_unreadable_kit_file_fails(tmp_path):
    with pytest.raises(RhbdError, match="kit rule values: cannot read"):
        rules.load(kit_path=tmp_path / "nokit.json")


def test_garbled_kit_file_fails(tmp_path):
    path = tmp_path / "kit.json"
    path.write_text('{"drc_rules": {"Act_a": 0.15,')
    with pytest.raises(RhbdError, match="garbled"):
        rules.load(kit_path=path)


def test_kit_file_without_a_used_rule_fails(tmp_path):
    data = json.loads((kit_dir() / KIT_RULES).read_text())
    del data["drc_rules"]["Cnt_f"]
    path = tmp_path / "kit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(RhbdError, match="lacks a number for Cnt_f"):
        rules.load(kit_path=path)


def test_unknown_kit_rule_in_expression_fails(rule_copy):
    path = rule_copy('kit   = "Act_b"', 'kit   = "Act_nokit"')
    with pytest.raises(RhbdError, match="Act_nokit"):
        rules.load(path)


def test_limits_without_pair_spacing_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(RhbdError, match="pair_spacing not found"):
        rules.load(limits_path=path)


@pytest.mark.parametrize("key, line, rule", [
    ("rings.width", "width              = 0.36", "Act_a"),
    ("rings.side_inset", "side_inset         = 0.18", "Act_a"),
    ("pins.min_width", "min_width   = 0.26", "M1_a"),
    ("metal.wire_width", "wire_width      = 0.16", "M1_a"),
])
def test_template_width_just_below_kit_minimum_fails(rule_copy, key, line, rule):
    name = line.split("=")[0]
    path = rule_copy(line, f"{name}= {round(kit_value(rule) - 0.005, 3)}")
    with pytest.raises(RhbdError, match=f"{key} = .* below the kit minimum {rule}"):
        rules.load(path)


@pytest.mark.parametrize("line, rule", [
    ("width              = 0.36", "Act_a"),
    ("wire_width      = 0.16", "M1_a"),
])
def test_template_width_at_kit_minimum_passes(rule_copy, line, rule):
    name = line.split("=")[0]
    rules.load(rule_copy(line, f"{name}= {kit_value(rule)}"))
