# ----------------------------------------------------------------------------
# test_qcrit.py  critical-charge search, tables and sweep check
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, kit_dir, qcrit, seu
from rhbd.characterise import spice

TT = next(corner for corner in spice.corners() if corner.name == "tt")
HEADER = spice.header(TT, "models")[1:]
VDD = TT.vdd
CASES = ROOT / "tests" / "cases" / "qcrit"


def threshold(limit_fc, record=None):
    """A decide() that upsets from limit_fc on."""
    def decide(charge):
        if record is not None:
            record.append(charge)
        return qcrit.Step(charge, charge >= limit_fc, 0.0, 1.0 if charge >= limit_fc else 0.0)
    return decide


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limit", [0.2, 8.5, 37.0, 999.0])
def test_bisection_lands_within_its_resolution_above_the_threshold(limit):
    seen = []
    value, lower, runs, step, held = qcrit.bisect(threshold(limit, seen))
    assert seen[:2] == [1000.0, 0.1] and runs == 12 == len(seen)
    assert lower < limit <= value and step.upset and step.charge_fc == value
    assert not held.upset and held.charge_fc == lower
    # Ten steps over four decades leave a bracket of 0.9 %
    assert value / lower == pytest.approx(10 ** (4 / 1024), rel=1e-9)


def test_case_that_holds_at_the_top_is_above_the_range():
    seen = []
    value, lower, runs, step, held = qcrit.bisect(threshold(1000.001, seen))
    assert (value, lower, runs) == (None, None, 1) and step is held and held.charge_fc == 1000.0
    assert seen == [1000.0]


def test_case_that_upsets_at_the_top_is_a_number():
    value, lower, _, _, _ = qcrit.bisect(threshold(1000.0))
    assert value == 1000.0 and lower < 1000.0


def test_case_that_upsets_at_the_bottom_fails():
    with pytest.raises(RhbdError, match="upset at 0.1 fC already"):
        qcrit.bisect(threshold(0.1))
    assert qcrit.bisect(threshold(0.1001))[0] < 0.102


def outcome(cell, value, label="mn1"):
    search = qcrit.Search(qcrit.Flop(cell, Path("n"), (), ((label,),), {}), "node", (seu.Strike(label, "up", 0.0),))
    return qcrit.Outcome(search, value, None if value is None else value / 1.01, 12, 0.0, 0.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_is_picked_in_any_order(order):
    found = [outcome("a", 40.0), outcome("b", None), outcome("c", 12.5)]
    assert qcrit.least([found[index] for index in order]).qcrit_fc == 12.5


def test_least_of_cases_above_the_range_is_above():
    assert qcrit.least([outcome("a", None), outcome("b", None)]).above


def test_least_of_nothing_fails():
    with pytest.raises(RhbdError, match="no search"):
        qcrit.least([])


# ----------------------------------------------------------------------------
# Sweep verdict
# ----------------------------------------------------------------------------

def sweep(value, limit):
    return [qcrit.Step(value * share, value * share >= limit, 0.0, 0.0) for share in qcrit.SWEEP]


def test_sweep_that_shows_the_upset_at_the_value_passes():
    assert qcrit.sweep_verdict(10.0, 9.91, sweep(10.0, 9.95), "here") == pytest.approx((9.75, 10.25))


@pytest.mark.parametrize("limit, message", [(9.5, "an upset at 9.750"), (10.5, "no upset at 10.250"),
                                            (20.0, "no upset at 10.250"), (5.0, "an upset at 9.750")])
def test_sweep_that_puts_the_upset_elsewhere_fails(limit, message):
    with pytest.raises(RhbdError, match=message):
        qcrit.sweep_verdict(10.0, 9.91, sweep(10.0, limit), "here")


def test_sweep_at_half_or_twice_the_value_fails():
    # A value off by a factor of 2 either way
    with pytest.raises(RhbdError):
        qcrit.sweep_verdict(10.0, 9.91, sweep(10.0, 20.0), "here")
    with pytest.raises(RhbdError):
        qcrit.sweep_verdict(10.0, 9.91, sweep(10.0, 5.0), "here")


def test_sweep_that_does_not_straddle_fails():
    steps = [qcrit.Step(charge, True, 0.0, 0.0) for charge in (11.0, 12.0)]
    with pytest.raises(RhbdError, match="does not straddle"):
        qcrit.sweep_verdict(10.0, 9.91, steps, "here")


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def dice():
    return qcrit.dice_flop("rhbd_dffdice_x1", ROOT / "cells" / "rhbd_dffdice_x1" / "rhbd_dffdice_x1.spice")


def test_dice_searches_cover_nodes_pairs_and_neighbours_in_four_conditions():
    searches = qcrit.flop_searches(dice())
    kinds = {kind: [search for search in searches if search.kind == kind] for kind in qcrit.KINDS}
    assert len(kinds["node"]) == 4 * (8 + 2) and len(kinds["pair"]) == 4 * 4 and len(kinds["neighbour"]) == 4 * 8
    assert {(search.stored, search.clock) for search in searches} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for search in kinds["pair"] + kinds["neighbour"]:
        held = qcrit.levels(search.target, search.stored)
        assert all(strike.sense == ("down" if held[strike.node] else "up") for strike in search.strikes)
    for search in kinds["neighbour"]:
        assert sorted(strike.sense for strike in search.strikes) == ["down", "up"]
    pairs = {frozenset(strike.node for strike in search.strikes) for search in kinds["pair"]}
    assert pairs == {frozenset(pair) for pair in (("mn1", "mn3"), ("mn2", "mn4"), ("sn1", "sn3"), ("sn2", "sn4"))}
    neighbours = {frozenset(strike.node for strike in search.strikes) for search in kinds["neighbour"]}
    assert frozenset(("mn1", "mn4")) in neighbours and len(neighbours) == 8


def test_clock_nodes_are_struck_with_d_opposite_and_against_their_level():
    for search in (search for search in qcrit.flop_searches(dice()) if search.strikes[0].node.startswith("clk")):
        (strike,) = search.strikes
        high = search.clock if strike.node == "clk_b" else 1 - search.clock
        assert search.data == 1 - search.stored and strike.sense == ("down" if high else "up")


def test_kit_flop_levels_follow_q():
    flop = qcrit.kit_flop("sg13g2_dfrbp_1", Path("n"))
    assert qcrit.levels(flop, 1) == {"net4": 1, "net6": 0, "net5": 1, "net2": 0}
    assert [search.kind for search in qcrit.flop_searches(flop)] == ["node"] * 4 * 6


def test_unknown_kit_flop_fails():
    with pytest.raises(RhbdError, match="no storage nodes are known"):
        qcrit.kit_flop("nokit_dff_1", Path("n"))


def test_gate_searches_take_every_input_state():
    searches = qcrit.gate_searches("rhbd_nand2_x1", Path("n"), "Y = !(A & B)", "rhbd_inv_x1", Path("l"),
                                   ["a", "b", "y", "vdd", "vss"], ["a", "y", "vdd", "vss"])
    found = {tuple(search.target.inputs.values()): (search.target.level, search.strikes[0].sense)
             for search in searches}
    assert found == {(0, 0): (1, "down"), (0, 1): (1, "down"), (1, 0): (1, "down"), (1, 1): (0, "up")}


def test_gates_of_the_library_leave_out_flip_flops_taps_and_fill():
    gates = qcrit.library_gates(["rhbd_inv_x1", "rhbd_dffdice_x1", "rhbd_tap", "rhbd_fill_x1", "rhbd_tiehi"])
    assert gates == [("rhbd_inv_x1", "sg13g2_inv_1", "Y = !A"), ("rhbd_tiehi", "sg13g2_tiehi", "L_HI = 1")]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table_text(tmp_path, rows=None, digests=None):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* netlist\n")
    digests = digests if digests is not None else [f"{qcrit.DIGEST} cell.spice {qcrit.digest(netlist)}"]
    rows = rows if rows is not None else ["tt,cell,pair,mn1 mn3,up up,0,1,0,,12.3400,12.2300,12,3.100,4.200,0.500"]
    path = tmp_path / "qcrit_tt.csv"
    path.write_text("\n".join(["# table", *digests, ",".join(qcrit.FIELDS), *rows]) + "\n")
    return path


def test_table_reads_back(tmp_path):
    digests, rows = qcrit.read_table(table_text(tmp_path), "tt")
    assert list(digests) == ["cell.spice"] and rows[0]["qcrit_fc"] == 12.34 and rows[0]["runs"] == 12
    assert qcrit.check_digests(digests, tmp_path, "here") == 1


def test_table_of_a_changed_netlist_fails(tmp_path):
    digests, _ = qcrit.read_table(table_text(tmp_path), "tt")
    (tmp_path / "cell.spice").write_text("* netlist, extracted again\n")
    with pytest.raises(RhbdError, match="cell.spice differs"):
        qcrit.check_digests(digests, tmp_path, "here")
    (tmp_path / "cell.spice").unlink()
    with pytest.raises(RhbdError, match="not found"):
        qcrit.check_digests(digests, tmp_path, "here")


@pytest.mark.parametrize("rows, digests, message", [
    (["tt,cell,pair,mn1 mn3,up up,0,1,0,,12.3400,,12,3.100,4.200,0.500"], None, "garbled"),
    (["tt,cell,pair,mn1 mn3,up up,0,1,0,,12.3400,13.0000,12,3.100,4.200,0.500"], None, "garbled"),
    (["tt,cell,pair,mn1 mn3,up,0,1,0,,12.3400,12.2300,12,3.100,4.200,0.500"], None, "garbled"),
    (["ss,cell,pair,mn1 mn3,up up,0,1,0,,12.3400,12.2300,12,3.100,4.200,0.500"], None, "garbled"),
    (["tt,cell,pair,mn1 mn3,up up,0,1,0,,1200.0,1100.0,12,3.100,4.200,0.500"], None, "garbled"),
    (["tt,cell,pair,mn1 mn3,up up,zero,1,0,,12.3400,12.2300,12,3.100,4.200,0.500"], None, "garbled"),
    (["tt,cell,pair,mn1 mn3,up up,0,1,0,,12.3400,12.2300,12,3.100"], None, "garbled"),
    ([], None, "empty"),
    (None, [], "lacks digests"),
    (None, [f"{qcrit.DIGEST} cell.spice 12ab"], "digest line"),
])
def test_garbled_table_fails(tmp_path, rows, digests, message):
    with pytest.raises(RhbdError, match=message):
        qcrit.read_table(table_text(tmp_path, rows, digests), "tt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(RhbdError, match="not found"):
        qcrit.read_table(tmp_path / "qcrit_tt.csv", "tt")


def test_table_row_that_matches_no_search_fails(tmp_path):
    _, rows = qcrit.read_table(table_text(tmp_path), "tt")
    with pytest.raises(RhbdError, match="matches no search"):
        qcrit.search_of(rows[0], qcrit.flop_searches(dice()))


# ----------------------------------------------------------------------------
# Searches in ngspice
# ----------------------------------------------------------------------------

def test_search_on_a_lone_capacitor_finds_c_vdd_over_two(tmp_path):
    """10 fF struck up from 0 V crosses half the supply at 10 fF x 0.6 V = 6.0 fC."""
    deck = "\n".join(["* lone capacitor", *HEADER, "c1 n 0 10f", "rleak n 0 1e15",
                      *qcrit._strike_lines([seu.Strike("n", "up", 0.0)]), *qcrit._options(), ".end"]) + "\n"
    stop = seu.STRIKE + 3.0
    with qcrit.Session(deck, tmp_path, "lone capacitor") as session:
        def decide(charge):
            text = session.command(f"alter @istrike0[exp] = {qcrit._shape(charge)}\n"
                                   f"tran 1p {stop * 1e-9:.9g} 0 {seu.COARSE * 1e-9:.6g}\n"
                                   f"meas tran v_end find v(n) at={stop * 1e-9:.9g}\nprint v_end\ndestroy all")
            return qcrit.Step(charge, spice.values(text)["v_end"] > VDD / 2, 0.0, 0.0)
        value, lower, runs, _, _ = qcrit.bisect(decide)
    assert runs == 12
    assert lower < 10.0 * VDD / 2 * 1.01 and value > 10.0 * VDD / 2 * 0.99
    assert value == pytest.approx(10.0 * VDD / 2, rel=0.01)


def test_ngspice_error_in_a_session_fails(tmp_path):
    deck = "\n".join(["* broken", "r1 n 0 1k", "v1 n 0 1", ".end"]) + "\n"
    with qcrit.Session(deck, tmp_path, "broken") as session:
        with pytest.raises(RhbdError, match="no such command"):
            session.command("no_such_thing")


def inverter_search(level):
    schematic = ROOT / "cells" / "rhbd_inv_x1" / "rhbd_inv_x1.spice"
    ports = qcrit.ports_of(schematic, "rhbd_inv_x1")
    (search,) = [search for search in qcrit.gate_searches("rhbd_inv_x1", schematic, "Y = !A", "rhbd_inv_x1",
                                                          schematic, ports, ports)
                 if search.target.level == level]
    return search


@pytest.mark.parametrize("level", [1, 0])
def test_gate_value_holds_in_a_sweep_and_half_of_it_fails(tmp_path, level):
    """The bisected output charge of rhbd_inv_x1 in a second process: a sweep in 5 % steps must
    show the upset between the two charges around it, and a value of half or twice it must not."""
    found = qcrit.run_search(inverter_search(level), HEADER, VDD, tmp_path / "search")
    assert 1.0 < found.qcrit_fc < 1000.0 and found.qcrit_fc / found.lower_fc < 1.01 and found.runs == 12
    assert found.width_ns > 0.0
    steps, (below, above) = qcrit.run_sweep(found, HEADER, VDD, tmp_path / "sweep")
    assert [step.upset for step in steps] == [False, False, False, True, True, True]
    assert below < found.lower_fc < found.qcrit_fc < above
    for share in (0.5, 2.0):
        wrong = qcrit.Outcome(found.search, found.qcrit_fc * share, found.lower_fc * share, 12, 0.0, 0.0)
        with pytest.raises(RhbdError, match="the sweep shows"):
            qcrit.run_sweep(wrong, HEADER, VDD, tmp_path / f"wrong{share}")


# ----------------------------------------------------------------------------
# Storage nodes of the kit flip-flop
# ----------------------------------------------------------------------------

def kit_devices(cell):
    """[(drain, gate, source, model)] of a cell in the kit's CDL."""
    path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    devices, inside = [], False
    for line in spice.joined(path.read_text()):
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
        elif inside and words and words[0] == ".ENDS":
            break
        elif inside and words and words[0].upper().startswith("M"):
            devices.append((words[1], words[2], words[3], words[5]))
    assert devices, f"{cell} not found in {path}"
    return devices


def driven(devices, gate, drain):
    """Models of the devices whose gate is gate and whose drain or source is drain."""
    return sorted(model for d, g, s, model in devices if g == gate and drain in (d, s))


def test_kit_flop_storage_nodes_hold_their_roles_in_the_kit_schematic():
    devices = kit_devices("sg13g2_dfrbp_1")
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    # Master: net4 is the inverter of net6, which a stack gated by net4 feeds back
    assert driven(devices, "net6", "net4") == [nmos, pmos]
    assert {model for _, g, _, model in devices if g == "net4"} == {nmos, pmos}
    # Slave: net4 reaches net5 through the gate open while CLK is high, net2 is the NAND of net5
    assert driven(devices, "clkpos", "net5") == [nmos, pmos] and driven(devices, "clkneg", "net5") == [nmos, pmos]
    assert nmos in driven(devices, "net5", "net2") and pmos in driven(devices, "net5", "net2")
    # Q follows net5 through two inverters
    assert driven(devices, "net5", "net1") == [nmos, pmos] and driven(devices, "net1", "Q") == [nmos, pmos]
    # The clock nodes: clkneg is the inverted CLK and clkpos its inverse again
    assert driven(devices, "CLK", "clkneg") == [nmos, pmos] and driven(devices, "clkneg", "clkpos") == [nmos, pmos]
    entry = qcrit.KIT_FLOPS["sg13g2_dfrbp_1"]
    assert entry["clocks"] == {"clkneg": 0, "clkpos": 1}
    assert entry["latches"] == [["net4", "net6"], ["net5", "net2"]]


# ----------------------------------------------------------------------------
# Searches run again against the table
# ----------------------------------------------------------------------------

def again(tmp_path, value, runs=12):
    _, rows = qcrit.read_table(table_text(tmp_path), "tt")
    flop = qcrit.Flop("cell", Path("n"), (), (("mn1", "mn2", "mn3", "mn4"),), {})
    search = qcrit.Search(flop, "pair", (seu.Strike("mn1", "up", 0.0), seu.Strike("mn3", "up", 0.0)), 0, 1, 0)
    lower = None if value is None else 12.23
    return rows, [qcrit.Outcome(search, value, lower, runs, 0.0, 0.0)]


def test_search_run_again_that_agrees_passes(tmp_path):
    assert qcrit.compare_again(*again(tmp_path, 12.34), "here") == 1


@pytest.mark.parametrize("value, runs, message", [(12.35, 12, "gives 12.3500 fC in 12 runs, the table 12.3400"),
                                                  (None, 1, "gives > 1000 fC in 1 runs"),
                                                  (12.34, 11, "in 11 runs")])
def test_search_run_again_that_differs_fails(tmp_path, value, runs, message):
    with pytest.raises(RhbdError, match=message):
        qcrit.compare_again(*again(tmp_path, value, runs), "here")


def test_search_run_again_without_its_row_fails(tmp_path):
    rows, outcomes = again(tmp_path, 12.34)
    rows[0]["nodes"] = "mn2 mn4"
    with pytest.raises(RhbdError, match="the table nothing"):
        qcrit.compare_again(rows, outcomes, "here")
