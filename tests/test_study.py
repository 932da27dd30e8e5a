# ----------------------------------------------------------------------------
# test_study.py  tables of the SEU study report
# ----------------------------------------------------------------------------
import json

import pytest

from rhbd import RhbdError, study

HEADER = "cell,kind,first,second,first_type,second_type,um,rule_um,meets\n"


def spacing_file(path, cell, pair=3.94, neighbour=3.31):
    lines = [HEADER]
    for first, second in (("mn1", "mn3"), ("mn2", "mn4")):
        for kind in ("nmos", "pmos"):
            lines.append(f"{cell},pair,{first},{second},{kind},{kind},{pair},2.5,True\n")
    lines.append(f"{cell},neighbour,mn2,mn1,nmos,pmos,{neighbour},,\n")
    path.write_text("".join(lines))
    return path


def record_file(path, pair=3.94, neighbour=3.31):
    spacing = {"pairs": [{"pair": [a, b], "nmos_um": pair, "pmos_um": pair, "least_um": pair}
                         for a, b in (("mn1", "mn3"), ("mn2", "mn4"))],
               "neighbours": [{"nmos": "mn2", "pmos": "mn1", "um": neighbour, "same_column": False}]}
    path.write_text(json.dumps({"spacing": spacing}))
    return path


def tables(tmp_path, **changes):
    found = study.read_spacing(spacing_file(tmp_path / "s.csv", "case", **changes.get("gds", {})), "case")
    record = study.read_record(record_file(tmp_path / "r.json", **changes.get("record", {})), "case")
    return found, record


@pytest.mark.parametrize("record, passes", [(3.959, True), (3.961, False), (3.921, True), (3.919, False)])
def test_gds_and_record_agree_within_the_route_grid(tmp_path, record, passes):
    found, listed = tables(tmp_path, record={"pair": record})
    if passes:
        assert study.agreement("case", found, listed) == pytest.approx(abs(record - 3.94))
    else:
        with pytest.raises(RhbdError, match="mn1/mn3 .* is 3.940 um on the GDS"):
            study.agreement("case", found, listed)


def test_neighbour_off_its_record_fails(tmp_path):
    found, listed = tables(tmp_path, gds={"neighbour": 3.34})
    with pytest.raises(RhbdError, match="neighbour mn2/mn1 \\(nmos to pmos\\)"):
        study.agreement("case", found, listed)


def test_record_without_a_pair_of_the_gds_fails(tmp_path):
    found, listed = tables(tmp_path)
    del listed["pair"][("mn2", "mn4", "pmos", "pmos")]
    with pytest.raises(RhbdError, match="list different pairs"):
        study.agreement("case", found, listed)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(",3.94,", ",3.9x,", 1), "line 2 .* is garbled"),
    (lambda text: text.replace("case,pair", "other,pair", 1), "line 2 .* is garbled"),
    (lambda text: text.replace(",pair,", ",pear,", 1), "line 2 .* is garbled"),
    (lambda text: HEADER, "is empty"),
    (lambda text: "".join(line for line in text.splitlines(True) if "neighbour" not in line), "lacks"),
])
def test_garbled_spacing_table_fails(tmp_path, damage, message):
    path = spacing_file(tmp_path / "s.csv", "case")
    path.write_text(damage(path.read_text()))
    with pytest.raises(RhbdError, match=message):
        study.read_spacing(path, "case")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(RhbdError, match="spacing table .* not found"):
        study.read_spacing(tmp_path / "none.csv", "case")
    with pytest.raises(RhbdError, match="device record .* not found"):
        study.read_record(tmp_path / "none.json", "case")
    (tmp_path / "bad.json").write_text('{"spacing": {"pairs": [{"pair": ["a"]}]}}')
    with pytest.raises(RhbdError, match="no readable spacing"):
        study.read_record(tmp_path / "bad.json", "case")


def test_check_ignores_only_the_run_line():
    text = f"a\n{study.RUN} commit 1234567\nb\n"
    assert study.same_but_run(text, text.replace("1234567", "89abcde"))
    assert not study.same_but_run(text, text.replace("b\n", "c\n"))


SCREEN_HEADER = ",".join(study.SCREEN_FIELDS) + "\n"


def screen_file(path, corner="tt", widths=(0.2, 0.7), upset=(0, 0)):
    lines = [SCREEN_HEADER]
    for cell, width, flag in zip(study.CELLS, widths, upset):
        lines.append(f"{corner},{cell},storage,mn1,up,0,1,0,,1000.0,{flag},1.000,{width}\n")
        lines.append(f"{corner},{cell},clock,clk_n,down,0,1,1,,1000.0,1,0.100,8.000\n")
        lines.append(f"{corner},{cell},edge,mn2,down,0,1,0,0.1,1000.0,0,0.900,{width / 2}\n")
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("widths", [(0.2, 0.7), (0.7, 0.2)])
def test_screen_summary_takes_the_widest_transient_in_either_order(tmp_path, widths):
    screens = {corner: study.read_screen(screen_file(tmp_path / f"{corner}.csv", corner, widths), corner)
               for corner in study.CORNERS}
    text = study.render_screen(screens, "commit 1234567")
    rows = text.split(".. list-table:: Single strikes of 1000 fC at tt")[0]
    assert "     - 0.70" in rows and "     - 0.20" in rows
    assert "     - 1 of 1" in rows


def test_screen_counts_an_upset_storage_node(tmp_path):
    screens = {corner: study.read_screen(screen_file(tmp_path / f"{corner}.csv", corner, upset=(1, 0)), corner)
               for corner in study.CORNERS}
    text = study.render_screen(screens, "commit 1234567")
    summary = text.split(".. list-table:: Single strikes of 1000 fC at tt")[0]
    assert summary.count("     - 1\n") == 2
    assert "     - upset" in text


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("1000.0,0,1.000,0.2", "1000.0,2,1.000,0.2", 1), "line 2 .* garbled"),
    (lambda text: text.replace(",0.2\n", ",0.2x\n", 1), "line 2 .* garbled"),
    (lambda text: text.replace("tt,", "ss,", 1), "line 2 .* garbled"),
    (lambda text: "".join(line for line in text.splitlines(True) if "dffdicecom" not in line or "storage" not in line),
     "not listed for both cells"),
    (lambda text: text.replace("q_wrong_ns", "width"), "other columns"),
    (lambda text: SCREEN_HEADER, "empty"),
])
def test_garbled_screen_table_fails(tmp_path, damage, message):
    path = screen_file(tmp_path / "tt.csv")
    path.write_text(damage(path.read_text()))
    with pytest.raises(RhbdError, match=message):
        study.read_screen(path, "tt")


def test_missing_screen_table_fails(tmp_path):
    with pytest.raises(RhbdError, match="screen table .* not found"):
        study.read_screen(tmp_path / "none.csv", "tt")
