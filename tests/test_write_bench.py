# ----------------------------------------------------------------------------
# test_write_bench.py  write bench and the DICE flip-flop schematics
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, netlist, write
from rhbd.characterise import spice

CASES     = Path(__file__).resolve().parent / "cases" / "write"
CELL      = "rhbd_dffdice_x1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
RECIPE    = ROOT / "cells" / CELL / "cell.toml"
DRIVER    = ROOT / "cells" / "rhbd_inv_x1" / "rhbd_inv_x1.spice"
STORAGE   = "dffdice_x1_storage"
TT        = next(corner for corner in spice.corners() if corner.name == "tt")
SS        = next(corner for corner in spice.corners() if corner.name == "ss")

RESET_CASES     = Path(__file__).resolve().parent / "cases" / "reset"
RESET_CELL      = "rhbd_dffdicer_x1"
RESET_SCHEMATIC = ROOT / "cells" / RESET_CELL / f"{RESET_CELL}.spice"

# Stand-ins and the captures that the bench must find missed
STANDINS = {
    "write_sets_only":   1,
    "write_clears_only": 1,
    "write_stuck_high":  2,
    "write_high_short":  2,
    "write_high_within": 0,
    "write_low_short":   2,
    "write_low_within":  0,
    "write_late":        2,
    "write_prompt":      0,
}
RESET_STANDINS = {
    "write_reset_ignored":     1,
    "write_reset_active_high": 3,
    "write_release_late":      1,
    "write_release_prompt":    0,
}


def header(corner=TT):
    return spice.header(corner, f"models at {corner.name}")[1:]


@pytest.fixture(scope="module")
def captures(tmp_path_factory):
    """One bench run at tt over the schematics, the copy with X1 storage and the stand-ins."""
    folder = tmp_path_factory.mktemp("write")
    netlists = [SCHEMATIC, RESET_SCHEMATIC, CASES / f"{STORAGE}.spice", CASES / "standins.spice",
                RESET_CASES / "write_standins.spice"]
    cells = [CELL, RESET_CELL, STORAGE, *STANDINS, *RESET_STANDINS]
    found = {}
    for capture in write.bench(cells, netlists, DRIVER, TT, header(), folder):
        found.setdefault(capture.run.cell, []).append(capture)
    return found


def missed(captures, cell):
    return sum(capture.missed for capture in captures[cell])


def run_main(capsys, argv, environment=None):
    code = write.main([str(word) for word in argv], environment or {})
    out, err = capsys.readouterr()
    return code, out, err


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def devices():
    return {device.name: device for device in netlist.read(SCHEMATIC, CELL).devices}


def driven(devices, net):
    """Devices between the net and a rail."""
    return [device for device in devices.values()
            if {device.drain, device.source} in ({net, "VDD"}, {net, "VSS"})]


def test_sizes_follow_the_recipe(devices):
    with open(RECIPE, "rb") as handle:
        sizes = tomllib.load(handle)["sizes"]
    storage = {f"X{kind}_{latch}{index}" for kind in "NP" for latch in ("mn", "sn") for index in range(1, 5)}
    for name, device in devices.items():
        assert name.startswith("XN_" if device.kind == "nmos" else "XP_"), name
        expected = sizes["storage"] if name in storage else sizes[device.kind]
        width, length = map(float, expected.split("/"))
        assert (device.width, device.length) == pytest.approx((width, length)), name


@pytest.mark.parametrize("latch", ["mn", "sn"])
def test_dice_latch_feedback(devices, latch):
    for index in range(1, 5):
        node = f"{latch}{index}"
        before, after = f"{latch}{(index - 2) % 4 + 1}", f"{latch}{index % 4 + 1}"
        pull_up, pull_down = devices[f"XP_{node}"], devices[f"XN_{node}"]
        assert (pull_up.drain, pull_up.gate, pull_up.source) == (node, before, "VDD")
        assert (pull_down.drain, pull_down.gate, pull_down.source) == (node, after, "VSS")


def test_d_and_clk_drive_only_gates(devices):
    for pin in ("D", "CLK"):
        touching = [device for device in devices.values() if pin in (device.drain, device.source)]
        assert not touching, [device.name for device in touching]
        assert len([device for device in devices.values() if device.gate == pin]) == 2


def inverter_input(devices, net):
    inputs = {device.gate for device in driven(devices, net)}
    assert len(driven(devices, net)) == 2 and len(inputs) == 1, net
    return inputs.pop()


def gate_into(devices, node):
    """The far side and the two gate nets of the transmission gate into a storage node."""
    gate = [devices[f"XN_tg_{node}"], devices[f"XP_tg_{node}"]]
    far = {device.drain for device in gate} | {device.source for device in gate}
    far.discard(node)
    assert len(far) == 1, node
    return far.pop(), gate[0].gate, gate[1].gate


def test_master_is_written_from_buffered_d(devices):
    assert inverter_input(devices, "d_n") == "D" and inverter_input(devices, "d_b") == "d_n"
    assert inverter_input(devices, "clk_n") == "CLK" and inverter_input(devices, "clk_b") == "clk_n"
    for index in range(1, 5):
        source = "d_b" if index % 2 else "d_n"
        assert gate_into(devices, f"mn{index}") == (source, "clk_n", "clk_b")


def test_each_slave_node_has_its_own_buffer(devices):
    buffers = set()
    for index in range(1, 5):
        far, gate_n, gate_p = gate_into(devices, f"sn{index}")
        assert (gate_n, gate_p) == ("clk_b", "clk_n")
        first = inverter_input(devices, far)
        assert inverter_input(devices, first) == f"mn{index}"
        buffers.add((far, first))
    assert len({net for pair in buffers for net in pair}) == 8


def test_q_is_the_inverse_of_sn2(devices):
    assert inverter_input(devices, "Q") == "sn2"


def test_sensitive_nodes_of_the_recipe(devices):
    with open(RECIPE, "rb") as handle:
        sensitive = tomllib.load(handle)["sensitive"]
    assert sensitive["pairs"] == [["mn1", "mn3"], ["mn2", "mn4"], ["sn1", "sn3"], ["sn2", "sn4"]]
    for latch in sensitive["latches"]:
        for index, node in enumerate(latch):
            assert devices[f"XP_{node}"].gate == latch[index - 1]
            assert devices[f"XN_{node}"].gate == latch[(index + 1) % 4]
    assert len(sensitive["latches"]) == 2


def test_storage_copy_differs_only_in_storage_sizes(devices):
    copy = {device.name: device for device in netlist.read(CASES / f"{STORAGE}.spice", STORAGE).devices}
    assert copy.keys() == devices.keys()
    for name, device in devices.items():
        other = copy[name]
        assert (other.drain, other.gate, other.source, other.body, other.model) == \
               (device.drain, device.gate, device.source, device.body, device.model)
        if device.length == pytest.approx(0.42):
            assert (other.width, other.length) == pytest.approx((0.74 if device.kind == "nmos" else 1.12, 0.13))
        else:
            assert (other.width, other.length) == pytest.approx((device.width, device.length))


# ----------------------------------------------------------------------------
# Logic at tt
# ----------------------------------------------------------------------------

PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]


def logic_deck():
    vdd, period, ramp = TT.vdd, 4.0, 0.1
    edges = [1.0 + index * period for index in range(len(PATTERN))]

    # D changes in the low phase before odd edges and in the high phase before even ones
    points, level = [(0.0, 1 - PATTERN[0])], 1 - PATTERN[0]
    for index in range(1, len(PATTERN)):
        at = edges[index] - 1.5 if index % 2 else edges[index - 1] + 0.7
        new = 1 - PATTERN[index]
        points += [(at, level), (at + ramp, new)]
        level = new
    source = " ".join(f"{time:g}n {vdd * value:g}" for time, value in points)

    lines = [*header(), f'.include "{DRIVER}"',
             *spice.instance(CELL, SCHEMATIC, spice.subckt_ports(SCHEMATIC, CELL), TT),
             f"va a 0 pwl({source})", "xdriver a d vdd vss rhbd_inv_x1",
             f"vclk clk 0 pulse(0 {vdd:g} 1n {ramp:g}n {ramp:g}n {period / 2 - ramp:g}n {period:g}n)",
             "cload q 0 20f", ".control", f"tran 5p {edges[-1] + 1.5:g}n 0 5p"]
    for index, edge in enumerate(edges):
        lines.append(f"meas tran q_after_{index} find v(q) at={edge + ramp / 2 + 1.0:g}n")
        lines.append(f"meas tran q_before_{index} find v(q) at={edge - 0.02:g}n")
        lines += [f"print q_after_{index}", f"print q_before_{index}"]
    return "\n".join(["* logic of rhbd_dffdice_x1 at tt", *lines, "quit", ".endc", ".end"]) + "\n"


def test_q_follows_d_one_edge_later(tmp_path):
    values = spice.values(spice.run(logic_deck(), tmp_path, "logic", "logic check"))
    for index, bit in enumerate(PATTERN):
        assert values[f"q_after_{index}"] == pytest.approx(TT.vdd * bit, abs=0.1 * TT.vdd), index
        if index:
            previous = PATTERN[index - 1]
            assert values[f"q_before_{index}"] == pytest.approx(TT.vdd * previous, abs=0.1 * TT.vdd), index


# ----------------------------------------------------------------------------
# Bench at tt
# ----------------------------------------------------------------------------

def test_schematic_takes_every_first_edge(captures):
    assert [capture.run.value for capture in captures[CELL]] == [1, 0]
    assert missed(captures, CELL) == 0


def test_x1_storage_devices_miss_captures(captures):
    assert missed(captures, STORAGE) > 0


@pytest.mark.parametrize("cell, expected", [*STANDINS.items(), *RESET_STANDINS.items()])
def test_standin(captures, cell, expected):
    assert missed(captures, cell) == expected


def test_reset_schematic_takes_every_first_edge(captures):
    assert [(capture.run.value, capture.run.release) for capture in captures[RESET_CELL]] == \
           [(1, False), (0, False), (1, True)]
    assert missed(captures, RESET_CELL) == 0


def test_reset_schematic_takes_every_first_edge_at_ss(tmp_path):
    found = write.bench([RESET_CELL], [RESET_SCHEMATIC], DRIVER, SS, header(SS), tmp_path)
    assert len(found) == 3 and sum(capture.missed for capture in found) == 0


def test_release_is_missed_only_in_its_own_run(captures):
    assert [capture.missed for capture in captures["write_release_late"]] == [False, False, True]
    assert [capture.missed for capture in captures["write_reset_ignored"]] == [False, False, True]


# ----------------------------------------------------------------------------
# RESET_B
# ----------------------------------------------------------------------------

def reset_setup(tmp_path):
    return write.Setup(TT, [], DRIVER, ("A", "Y", "VDD", "VSS"), tmp_path)


def test_runs_with_and_without_reset(tmp_path):
    runs = write.plan([CELL, "write_release_prompt"], [SCHEMATIC, RESET_CASES / "write_standins.spice"],
                      reset_setup(tmp_path))
    assert [(run.cell, run.value, run.release, run.folder.name) for run in runs] == [
        (CELL, 1, False, f"{CELL}.d1"),
        (CELL, 0, False, f"{CELL}.d0"),
        ("write_release_prompt", 1, False, "write_release_prompt.d1"),
        ("write_release_prompt", 0, False, "write_release_prompt.d0"),
        ("write_release_prompt", 1, True, "write_release_prompt.release"),
    ]
    assert runs[-1].where == "write_release_prompt, D to 1 after RESET_B release"


def sources(text):
    """{source name: its line} of a deck."""
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in ("v", "V")}


def test_flop_without_reset_gets_no_reset_source(tmp_path):
    (first, _) = write.plan([CELL], [SCHEMATIC], reset_setup(tmp_path))
    assert not first.reset
    assert "reset_b" not in write.deck(first, reset_setup(tmp_path)).lower()


def test_ordinary_runs_hold_reset_b_at_the_supply(tmp_path):
    for run in write.plan([RESET_CELL], [RESET_SCHEMATIC], reset_setup(tmp_path))[:2]:
        assert sources(write.deck(run, reset_setup(tmp_path)))["vreset"] == "vreset reset_b 0 1.2"


def test_release_run_stimulus(tmp_path):
    run = write.plan([RESET_CELL], [RESET_SCHEMATIC], reset_setup(tmp_path))[-1]
    found = sources(write.deck(run, reset_setup(tmp_path)))

    # RESET_B low from the start, released 1.5 ns before the capture edge; D stands at 1
    assert found["vreset"] == "vreset reset_b 0 pwl(0 0 7.5n 0 7.6n 1.2)"
    assert found["va"] == "va a 0 pwl(0 0 7.5n 0 7.6n 0)"
    assert write.capture_edge() == pytest.approx(9.0) and write.release_at() == pytest.approx(7.5)

    # The release falls in the low phase before the capture edge, after Q is read as held
    fall = write.capture_edge() - write.PERIOD / 2
    assert fall + write.RAMP < write.release_at() and write.release_at() + write.RAMP < write.capture_edge()
    assert write.held_at() < write.release_at()


def test_command_prints_one_figure(tmp_path, capsys):
    code, out, err = run_main(capsys, ["write_sets_only", "write_prompt", "--netlist", CASES / "standins.spice",
                                       "--driver", DRIVER, "--folder", tmp_path])
    assert code == 0, err
    assert [line for line in (out + err).splitlines() if "=" in line] == ["missed_captures = 1"]
    assert sorted(path.name for path in tmp_path.iterdir()) == \
           ["write_prompt.d0", "write_prompt.d1", "write_sets_only.d0", "write_sets_only.d1"]


def signoff_environment(tmp_path, **changes):
    models = tmp_path / "header.spice"
    models.write_text("\n".join(spice.header(TT, "tt")) + "\n")
    environment = {"SIGNOFF_HEADER": str(models), "SIGNOFF_NETLIST": str(CASES / "standins.spice"),
                   "SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    environment.update(changes)
    return environment


def test_signoff_netlist_folder_and_corner(tmp_path, capsys):
    code, out, err = run_main(capsys, ["write_clears_only", "--driver", DRIVER], signoff_environment(tmp_path))
    assert code == 0, err
    assert out.splitlines()[-1] == "missed_captures = 1"
    assert (tmp_path / "runs" / "write_clears_only.d1" / "write.log").is_file()


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("netlist_name, cell, message", [
    ("absent.spice",            CELL,             "not found"),
    ("garbled_truncated.spice", CELL,             "ngspice error"),
    ("garbled_line.spice",      CELL,             "ngspice error"),
    ("garbled_value.spice",     CELL,             "cannot read 'w=0.4#2u'"),
    ("no_clk.spice",            CELL,             "has no port CLK"),
    ("standins.spice",          "write_missing",  "no .subckt write_missing"),
    (RESET_CASES / "write_standins.spice", "write_set", "has port SET_B, which the write bench cannot drive"),
])
def test_bad_netlist_fails(tmp_path, capsys, netlist_name, cell, message):
    code, out, err = run_main(capsys, [cell, "--netlist", CASES / netlist_name, "--driver", DRIVER,
                                       "--folder", tmp_path])
    assert code == 1
    assert message in err
    assert "missed_captures" not in out


def test_missing_driver_fails(tmp_path, capsys):
    code, out, err = run_main(capsys, ["write_prompt", "--netlist", CASES / "standins.spice",
                                       "--driver", tmp_path / "rhbd_inv_x1.spice", "--folder", tmp_path])
    assert code == 1 and "not found" in err


def test_unknown_corner_fails(tmp_path, capsys):
    code, out, err = run_main(capsys, ["write_prompt", "--netlist", CASES / "standins.spice", "--driver", DRIVER,
                                       "--corner", "nokit", "--folder", tmp_path])
    assert code == 1 and "corner nokit" in err


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_VDD": ""},                       "SIGNOFF_VDD"),
    ({"SIGNOFF_TEMP": "25C"},                   "SIGNOFF_TEMP"),
    ({"SIGNOFF_HEADER": "/nonexistent/h.spice"}, "header"),
])
def test_bad_signoff_environment_fails(tmp_path, capsys, changes, message):
    environment = signoff_environment(tmp_path, **changes)
    code, out, err = run_main(capsys, ["write_prompt", "--driver", DRIVER], environment)
    assert code == 1 and message in err


def test_corner_option_under_signoff_fails(tmp_path, capsys):
    code, out, err = run_main(capsys, ["write_prompt", "--driver", DRIVER, "--corner", "tt"],
                              signoff_environment(tmp_path))
    assert code == 1 and "--corner" in err


@pytest.mark.parametrize("printed, message", [
    ("q_held = 0.0\n",                                    "no value printed for q_captured"),
    ("q_held = 0.0\nq_captured = nan\n",                  "q_captured is nan"),
    ("q_held = 0.0\nq_captured = 1.2e+0x\n",              "q_captured is nan"),
    ("meas tran q_held find v(q) at=7.4n failed!\n",      "measure failed for q_held"),
])
def test_unread_value_fails(tmp_path, printed, message):
    run = write.Run(CELL, 1, SCHEMATIC, ("D", "CLK", "Q", "VDD", "VSS"), tmp_path)
    setup = write.Setup(TT, [], DRIVER, ("A", "Y", "VDD", "VSS"), tmp_path)
    with pytest.raises(RhbdError, match=message):
        write.judge(run, setup, printed, tmp_path / "write.log")
