# ----------------------------------------------------------------------------
# test_latchup.py  tie reach check and ring cross segments
# ----------------------------------------------------------------------------
import json

import pytest

from rhbd import RhbdError, rules
from rhbd.layout import generate
from rhbd.layout.draw import Drawing
from rhbd.layout.latchup import tie_reach

LIMIT = 6.0


def strips(*lengths):
    """Tie strips 0.16 um high, one above the other, each with a contact across its left end."""
    drawing = Drawing("strips", 10000, 5880)
    for index, length in enumerate(lengths):
        y = index * 1000
        drawing.add("Activ", (0, y, 160 + length, y + 160))
        drawing.add("Cont", (0, y, 160, y + 160))
    return drawing


def ring(case_root, sites, rule_path=None):
    root = case_root("proof_ring", source="proof_ring",
                     edit=lambda name, text: text.replace("sites    = 42", f"sites    = {sites}"))
    table = rules.load(rule_path) if rule_path else rules.load()
    paths = generate("proof_ring", root=root, rules=table)
    return json.loads(paths["record"].read_text())


def test_strip_just_inside_passes():
    assert tie_reach(strips(5980), LIMIT) == pytest.approx(5.98)


def test_strip_at_limit_passes():
    assert tie_reach(strips(6000), LIMIT) == pytest.approx(6.0)


def test_strip_just_past_fails():
    with pytest.raises(RhbdError, match="strips: tie Activ reaches 6.02 um from a contact"):
        tie_reach(strips(6020), LIMIT)


@pytest.mark.parametrize("lengths", [(3000, 5000), (5000, 3000)])
def test_greatest_reach_is_taken_in_either_order(lengths):
    assert tie_reach(strips(*lengths), LIMIT) == pytest.approx(5.0)


def test_tie_without_contact_fails():
    drawing = strips(1000)
    drawing.add("Activ", (0, 3000, 800, 3360))
    with pytest.raises(RhbdError, match=r"tie Activ at \(0.01, 3.01\) um lies more than 6.0 um"):
        tie_reach(drawing, LIMIT)


def test_device_activ_is_not_a_tie():
    drawing = strips(1000)
    drawing.add("Activ", (0, 3000, 9000, 3740))
    drawing.add("GatPoly", (4000, 2900, 4130, 3840))
    assert tie_reach(drawing, LIMIT) == pytest.approx(1.0)


# Rings with no cross segment: 15 sites is the widest the check passes and
# 16 the narrowest it refuses.
def test_bare_ring_just_inside_builds(case_root, rule_copy):
    path = rule_copy("cross_max_spacing  = 6.72", "cross_max_spacing  = 30.0")
    record = ring(case_root, 15, path)
    assert record["cross_segments_um"] == {"nmos": [], "pmos": []}
    assert record["tie_reach_um"] <= LIMIT


def test_bare_ring_just_past_is_refused(case_root, rule_copy):
    path = rule_copy("cross_max_spacing  = 6.72", "cross_max_spacing  = 30.0")
    with pytest.raises(RhbdError, match="proof_ring: tie Activ .* more than 6.0 um from a contact"):
        ring(case_root, 16, path)


def test_template_ring_gets_cross_segments(case_root):
    record = ring(case_root, 42)
    assert record["width_um"] == pytest.approx(20.16)
    assert record["cross_segments_um"] == {"nmos": [6.72, 13.44], "pmos": [6.72, 13.44]}
    assert record["tie_reach_um"] <= LIMIT


def test_ring_at_cross_spacing_needs_no_cross_segment(case_root):
    assert ring(case_root, 14)["cross_segments_um"] == {"nmos": [], "pmos": []}


def test_ring_just_past_cross_spacing_gets_one(case_root):
    # 6.72 would leave a 0.48 um piece at the right edge, narrower than a ringed cell
    assert ring(case_root, 15)["cross_segments_um"] == {"nmos": [6.12], "pmos": [6.12]}


def test_islands_that_leave_no_room_for_a_cross_segment_fail(case_root):
    # thirteen parallel fingers fill the NMOS row past 6.72 um
    def edit(name, text):
        if name.endswith(".spice"):
            rows = "".join(f"XN{i} Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n" for i in range(1, 13))
            return text.replace("XP0", rows + "XP0")
        chain = ", ".join(f'"XN{i}"' for i in range(13))
        return text.replace('nmos = [["XN0"]]', f"nmos = [[{chain}]]")
    root = case_root(edit=edit)
    with pytest.raises(RhbdError, match="case_inv: no room for a nmos ring cross segment"):
        generate("case_inv", root=root)
