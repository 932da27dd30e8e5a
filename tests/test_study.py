# ----------------------------------------------------------------------------
# test_study.py  tables of the SEU study report
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, seu, study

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
        lines.append(f"{corner},{cell},storage,mn1,up,0,1,0,,,1000.0,{flag},1.000,{width}\n")
        lines.append(f"{corner},{cell},clock,clk_n,down,0,1,1,,,1000.0,1,0.100,8.000\n")
        lines.append(f"{corner},{cell},edge,mn2,down,0,1,0,0.1,,1000.0,0,0.900,{width / 2}\n")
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


# ----------------------------------------------------------------------------
# A further flip-flop with reset nets
# ----------------------------------------------------------------------------

VARIANT = "rhbd_dffdicer_x1"
WITH_VARIANT = study.CELLS + (VARIANT,)


def variant_lines(corner, reset_widths=(0.3, 0.6), reset_upset=0, missed=(1, 0)):
    """Rows of the variant: the shared strikes, rst_a in four conditions and rb_d before the rising edge."""
    lines = [f"{corner},{VARIANT},storage,mn1,up,0,1,0,,,1000.0,0,1.000,0.4\n",
             f"{corner},{VARIANT},clock,clk_n,down,0,1,1,,,1000.0,1,0.100,8.000\n",
             f"{corner},{VARIANT},edge,mn2,down,0,1,0,0.1,,1000.0,0,0.900,0.2\n"]
    for index, (stored, clock) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        width = reset_widths[index % len(reset_widths)]
        flag = reset_upset if (stored, clock) == (1, 1) else 0
        lines.append(f"{corner},{VARIANT},reset,rst_a,up,{stored},{clock},{stored},,,1000.0,{flag},0.500,{width}\n")
    for stored in (0, 1):
        for rise in (0.1, 0.3):
            flag = missed[stored]
            lines.append(f"{corner},{VARIANT},gating,rb_d,down,{stored},0,{1 - stored},,{rise},1000.0,{flag},0.540,"
                         f"{7.9 if flag else 0.2}\n")
    return lines


def variant_file(path, corner="tt", **changes):
    path = screen_file(path, corner)
    path.write_text(path.read_text() + "".join(variant_lines(corner, **changes)))
    return path


def variant_screens(tmp_path, **changes):
    return {corner: study.read_screen(variant_file(tmp_path / f"{corner}.csv", corner, **changes), corner,
                                      WITH_VARIANT) for corner in study.CORNERS}


def test_screen_with_a_variant_gives_its_reset_and_gating_rows(tmp_path):
    text = study.render_screen(variant_screens(tmp_path), "commit 1234567", WITH_VARIANT)
    detail = text.split(".. list-table:: Single strikes of 1000 fC at tt")[1].split(".. list-table::")[0]
    assert f"     - {VARIANT}" in detail
    reset = detail.split("   * - reset net\n     - rst_a pulled up\n     - 1\n     - 1\n     - 1\n")[1]
    assert reset.startswith("     - -\n     - -\n     - 0.60\n")
    gating = detail.split("   * - CLK rises 100 ps later\n     - rb_d pulled down\n     - 0\n     - 0\n     - 1\n")[1]
    assert gating.startswith("     - -\n     - -\n     - missed\n")
    assert "   * - CLK rises 300 ps later\n     - rb_d pulled down\n     - 1\n     - 0\n     - 0\n" \
           "     - -\n     - -\n     - 0.20\n" in detail


@pytest.mark.parametrize("widths", [(0.3, 0.6), (0.6, 0.3)])
def test_reset_summary_takes_the_widest_transient_in_either_order(tmp_path, widths):
    text = study.render_screen(variant_screens(tmp_path, reset_widths=widths), "commit 1", WITH_VARIANT)
    summary = text.split(".. list-table:: Single strikes of 1000 fC on the nets of RESET_B, summary")[1]
    summary = summary.split(".. list-table::")[0]
    assert f"   * - tt\n     - {VARIANT}\n     - 0\n     - 0.60\n     - 2 of 4\n" in summary
    assert study.CELLS[0] not in summary


def test_reset_summary_counts_an_upset_reset_net(tmp_path):
    text = study.render_screen(variant_screens(tmp_path, reset_upset=1, missed=(0, 0)), "commit 1", WITH_VARIANT)
    summary = text.split("on the nets of RESET_B, summary")[1].split(".. list-table::")[0]
    assert f"   * - ss\n     - {VARIANT}\n     - 1\n     - 0.60\n     - 0 of 4\n" in summary


def test_screen_of_the_two_flops_has_no_reset_summary(tmp_path):
    screens = {corner: study.read_screen(screen_file(tmp_path / f"{corner}.csv", corner), corner)
               for corner in study.CORNERS}
    text = study.render_screen(screens, "commit 1")
    assert "RESET_B" not in text and "reset net" not in text


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(f"tt,{VARIANT},storage", f"tt,{VARIANT}x,storage"), "line 8 .* garbled"),
    (lambda text: text.replace(",0.1,1000.0,1,0.540", ",,1000.0,1,0.540", 1), "line 15 .* garbled"),
    (lambda text: text.replace("reset,rst_a,up,0,0,0,,,", "reset,rst_a,up,0,0,0,,0.1,", 1), "line 11 .* garbled"),
    (lambda text: text.replace("gating,rb_d,down,0,0,1,", "gating,rb_d,down,0,0,0,", 1), "line 15 .* garbled"),
    (lambda text: text.replace(f"{VARIANT},edge,mn2,down,0,1,0,0.1,", f"{VARIANT},edge,mn2,down,0,1,0,,"),
     "line 10 .* garbled"),
    (lambda text: "".join(line for line in text.splitlines(True) if f"{VARIANT},edge" not in line),
     "strike mn2 \\(edge\\) is not listed for every cell"),
    (lambda text: "".join(line for line in text.splitlines(True) if "reset,rst_a,up,1,0" not in line),
     f"reset strikes on rst_a of {VARIANT} miss a stored value or a condition"),
    (lambda text: "".join(line for line in text.splitlines(True) if "gating,rb_d,down,1,0,0,,0.3" not in line),
     f"gating strikes on rb_d of {VARIANT} miss a stored value or a condition"),
])
def test_garbled_variant_rows_fail(tmp_path, damage, message):
    path = variant_file(tmp_path / "tt.csv")
    path.write_text(damage(path.read_text()))
    with pytest.raises(RhbdError, match=message):
        study.read_screen(path, "tt", WITH_VARIANT)


def test_screen_table_written_by_the_screen_reads_back(tmp_path):
    case = Path(__file__).resolve().parent / "cases" / "reset_screen"
    cell = seu.flop(VARIANT, ROOT / "cells" / VARIANT / f"{VARIANT}.spice", case)
    runs = seu.screen_runs(cell)
    results = [seu.Result(run, run.kind == "gating" and run.stored == 0, 0.5, 0.25) for run in runs]
    found = study.read_screen(seu.write_csv(results, tmp_path / "tt.csv", "tt"), "tt", (VARIANT,))
    assert len(found) == len(runs)
    assert sorted(key[7] for key in found if key[0] == "gating") == ["0.1", "0.1", "0.3", "0.3"]
    assert len([key for key in found if key[0] == "reset"]) == 16


def test_variant_rows_without_the_variant_given_fail(tmp_path):
    with pytest.raises(RhbdError, match="line 8 .* garbled"):
        study.read_screen(variant_file(tmp_path / "tt.csv"), "tt")


def spacing_tables(tmp_path, cells, pairs):
    tables = {}
    for cell, pair in zip(cells, pairs):
        measured = study.read_spacing(spacing_file(tmp_path / f"{cell}.csv", cell, pair=pair), cell)
        record = study.read_record(record_file(tmp_path / f"{cell}.json", pair=pair), cell)
        tables[cell] = {"measured": measured, "record": record, "worst": study.agreement(cell, measured, record)}
    return tables


def test_spacing_report_puts_a_variant_beside_the_two_flops(tmp_path):
    tables = spacing_tables(tmp_path, WITH_VARIANT, (3.94, 1.07, 2.81))
    text = study.render(tables, "commit 1", WITH_VARIANT)
    assert f"     - {VARIANT} NMOS\n     - {VARIANT} PMOS\n" in text
    assert "   * - mn1 / mn3\n     - 3.94\n     - 3.94\n     - 1.07\n     - 1.07\n     - 2.81\n     - 2.81\n" in text
    assert f"   * - {VARIANT}\n     - 2.810\n     - 2.810\n     - 0.000\n" in text
    assert text.count(f"     - {VARIANT}\n") == 1


def test_spacing_report_of_cells_with_other_pairs_fails(tmp_path):
    tables = spacing_tables(tmp_path, WITH_VARIANT, (3.94, 1.07, 2.81))
    del tables[VARIANT]["measured"]["pair"][("mn2", "mn4", "pmos", "pmos")]
    with pytest.raises(RhbdError, match=f"{VARIANT} lists other pairs than {study.CELLS[0]}"):
        study.render(tables, "commit 1", WITH_VARIANT)


# ----------------------------------------------------------------------------
# Critical-charge tables
# ----------------------------------------------------------------------------

def qcrit_row(cell, kind, nodes, senses, value, stored=0, clock=1, inputs=""):
    return {"corner": "tt", "cell": cell, "kind": kind, "nodes": nodes, "senses": senses, "stored": stored,
            "clock": clock, "data": stored, "inputs": inputs, "qcrit_fc": value,
            "lower_fc": None if value is None else value / 1.009, "runs": 12, "q_wrong_ns": 7.5, "settle_ns": 2.0,
            "held_q_wrong_ns": 1.5}


def qcrit_rows(pair=(36.5, 9.1), gate=(30.2, 29.7)):
    rows = []
    for cell, value in zip(study.CELLS, pair):
        rows += [qcrit_row(cell, "node", "mn1", "up", None), qcrit_row(cell, "node", "clk_n", "down", 40.0),
                 qcrit_row(cell, "pair", "mn1 mn3", "up up", value),
                 qcrit_row(cell, "neighbour", "mn1 mn4", "down up", 20.0)]
    rows += [qcrit_row(study.KIT_FLOP, "node", "net5", "up", 12.0)]
    rows += [qcrit_row("rhbd_inv_x1", "gate", "y", "down", gate[0], inputs="a=0"),
             qcrit_row("sg13g2_inv_1", "gate", "y", "down", gate[1], inputs="a=0")]
    return rows


def test_critical_charge_report_gives_every_table_and_the_ratio():
    text = study.render_qcrit({corner: qcrit_rows() for corner in study.CORNERS}, {"rhbd_inv_x1": "sg13g2_inv_1"},
                              "commit 1234567")
    assert text.count(".. list-table::") == 1 + 2 * 5
    assert "     - > 1000 (1.50 ns)" in text and "     - 36.5 (1.50 ns)" in text and "     - 9.10 (1.50 ns)" in text
    assert "     - 30.2\n" in text and "7.50" not in text
    assert "     - 1.02" in text   # 30.2 / 29.7
    assert f"{study.QCRIT_RUN} commit 1234567" in text


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_least_row_is_picked_in_any_order(order):
    rows = [qcrit_row("a", "pair", "mn1 mn3", "up up", 20.0), qcrit_row("b", "pair", "mn1 mn3", "up up", None),
            qcrit_row("c", "pair", "mn1 mn3", "up up", 7.5)]
    assert study.least_row([rows[index] for index in order])["cell"] == "c"


def test_summary_takes_the_least_pair_of_each_cell():
    text = study.render_qcrit({corner: qcrit_rows(pair=(9.1, 36.5)) for corner in study.CORNERS},
                              {"rhbd_inv_x1": "sg13g2_inv_1"}, "commit 1234567")
    summary = text.split("Least sensitive pair")[1].split("   * -")[0]
    assert "9.10 (1.50 ns)" in summary and "36.5 (1.50 ns)" in summary


def test_report_without_the_kit_match_of_a_gate_fails():
    rows = [row for row in qcrit_rows() if row["cell"] != "sg13g2_inv_1"]
    with pytest.raises(RhbdError, match="lacks sg13g2_inv_1"):
        study.render_qcrit({corner: rows for corner in study.CORNERS}, {"rhbd_inv_x1": "sg13g2_inv_1"}, "commit 1")


def test_report_with_a_strike_of_one_cell_only_fails():
    rows = [row for row in qcrit_rows() if not (row["cell"] == study.CELLS[1] and row["kind"] == "pair")]
    with pytest.raises(RhbdError, match="pair strike mn1 mn3 .* is not listed for rhbd_dffdicecom_x1"):
        study.render_qcrit({corner: rows for corner in study.CORNERS}, {"rhbd_inv_x1": "sg13g2_inv_1"}, "commit 1")


def test_report_without_the_kit_flop_fails():
    rows = [row for row in qcrit_rows() if row["cell"] != study.KIT_FLOP]
    with pytest.raises(RhbdError, match="lacks sg13g2_dfrbp_1"):
        study.render_qcrit({corner: rows for corner in study.CORNERS}, {"rhbd_inv_x1": "sg13g2_inv_1"}, "commit 1")


@pytest.mark.parametrize("value, text", [(135.77, "136"), (99.96, "100"), (9.996, "10.0"), (17.0, "17.0"), (9.5649, "9.56"),
                                         (0.1001, "0.10")])
def test_charges_keep_three_figures(value, text):
    assert study.fc(value) == text


def test_check_ignores_the_critical_charge_run_line():
    text = f"a\n{study.QCRIT_RUN} commit 1234567\nb\n"
    assert study.same_but_run(text, text.replace("1234567", "89abcde"))
