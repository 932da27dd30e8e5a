# ----------------------------------------------------------------------------
# test_blockcheck.py  flip-flops of the routed block against its source
# ----------------------------------------------------------------------------
import re

import pytest

from rhbd import ROOT, RhbdError, blockcheck

CASE   = ROOT / "tests" / "cases" / "blockcheck"
SOURCE = CASE / "demo.v"
ROUTED = CASE / "routed.v"


def swap(name, cell="rhbd_dffdice_x1", to="rhbd_dffdicecom_x1"):
    return (f" {cell} {name}  (", f" {to} {name}  (")


@pytest.fixture
def netlist(tmp_path):
    """A copy of the routed case netlist with deliberate test faults applied."""
    def make(*edits, what="none", text=None):
        text = ROUTED.read_text() if text is None else text
        for old, new in edits:
            assert old in text, f"test set-up: '{old}' not in the case netlist"
            text = text.replace(old, new, 1)
        path = tmp_path / "routed.v"
        path.write_text(f"// Deliberate test fault: {what}\n{text}")
        return path
    return make


def run(path, capsys, sources=(SOURCE,), top="demo", rules=None):
    argv = ["--netlist", str(path), "--top", top] + [str(source) for source in sources]
    if rules:
        argv += ["--rules", str(rules)]
    code = blockcheck.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def instance_blocks(text):
    """The header, the instance statements and the tail of the case netlist."""
    lines = text.splitlines(keepends=True)
    first = next(at for at, line in enumerate(lines) if line.startswith(" rhbd_"))
    last = next(at for at, line in enumerate(lines) if line.startswith(" assign"))
    blocks, current = [], []
    for line in lines[first:last]:
        current.append(line)
        if line.rstrip().endswith(";"):
            blocks.append("".join(current))
            current = []
    return "".join(lines[:first]), blocks, "".join(lines[last:])


# ----------------------------------------------------------------------------
# Source names
# ----------------------------------------------------------------------------

def test_source_names_follow_synthesis():
    named = blockcheck.source_instances([SOURCE], "demo")
    assert named == {"stage[0].flop": "rhbd_dffdicecom_x1", "stage[1].flop": "rhbd_dffdicecom_x1",
                     "keep": "rhbd_dffdicecom_x1", "hold.dice": "rhbd_dffdice_x1"}


def test_demo_block_names_its_sixteen_reference_stages():
    named = blockcheck.source_instances(sorted(blockcheck.DESIGN.glob("*.v")), blockcheck.TOP)
    reference = {name for name, cell in named.items() if cell == "rhbd_dffdicecom_x1"}
    assert reference == {f"stage[{k}].flop" for k in range(16)}


def test_garbled_source_fails(tmp_path):
    path = tmp_path / "demo.v"
    path.write_text(SOURCE.read_text().replace("endgenerate", "endgenerat"))
    with pytest.raises(RhbdError, match="design source: yosys stopped"):
        blockcheck.source_instances([path], "demo")


def test_source_without_the_top_fails():
    with pytest.raises(RhbdError, match="design source: yosys stopped"):
        blockcheck.source_instances([SOURCE], "nodemo")


def test_missing_source_fails(tmp_path):
    with pytest.raises(RhbdError, match="design source: .*none.v not found"):
        blockcheck.source_instances([tmp_path / "none.v"], "demo")
    with pytest.raises(RhbdError, match="design source: no Verilog file given"):
        blockcheck.source_instances([], "demo")


def test_missing_yosys_fails(monkeypatch):
    monkeypatch.setattr(blockcheck.shutil, "which", lambda name: None)
    with pytest.raises(RhbdError, match="yosys is not on the PATH"):
        blockcheck.source_instances([SOURCE], "demo")


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

def test_netlist_is_read_as_the_writer_names_it():
    found = {item.name: item.cell for item in blockcheck.routed_instances(ROUTED, "demo")}
    assert found["stage[0].flop"] == "rhbd_dffdicecom_x1"
    assert found["state[2]$_DFF_P_"] == "rhbd_dffdice_x1"
    assert found["TAP_TAPCELL_ROW_0_0"] == "rhbd_tap"
    assert len(found) == 9


def test_stock_netlist_passes(capsys):
    code, out, err = run(ROUTED, capsys)
    assert code == 0, err
    assert "7 flip-flops" in out
    assert "rhbd_dffdice_x1              4      1  yes" in out
    assert "rhbd_dffdicecom_x1           3      3  no" in out


def test_one_swapped_flop_fails_and_is_named(netlist, capsys):
    path = netlist(swap("\\state[1]$_DFF_P_"), what="state[1] swapped to the reference")
    code, out, err = run(path, capsys)
    assert code == 1
    assert "1 flip-flops are neither named" in err
    assert "state[1]$_DFF_P_ (rhbd_dffdicecom_x1, line 38)" in err
    assert "state[0]" not in err and "state[2]" not in err
    assert "rhbd_dffdicecom_x1           4      3  no" in out


@pytest.mark.parametrize("reverse", [False, True])
def test_two_swapped_flops_are_both_named(netlist, capsys, reverse):
    path = netlist(swap("\\state[0]$_DFF_P_"), swap("\\state[2]$_DFF_P_"), what="state[0] and state[2] swapped")
    head, blocks, tail = instance_blocks(path.read_text())
    if reverse:
        path.write_text(head + "".join(reversed(blocks)) + tail)
    code, out, err = run(path, capsys)
    assert code == 1
    assert "2 flip-flops are neither named" in err
    assert "state[0]$_DFF_P_ (rhbd_dffdicecom_x1" in err and "state[2]$_DFF_P_ (rhbd_dffdicecom_x1" in err
    assert "state[1]" not in err


@pytest.mark.parametrize("name", ["\\stage_1_.flop ", "\\top.stage[1].flop ", "\\stage[2].flop ", "\\stage[1].flop2 ",
                                  "flop"])
def test_reference_must_carry_its_exact_source_name(netlist, capsys, name):
    path = netlist(("\\stage[1].flop  (", f"{name} ("), what=f"stage[1].flop renamed {name}")
    code, out, err = run(path, capsys)
    assert code == 1
    assert f"{name.strip().lstrip(chr(92))} (rhbd_dffdicecom_x1" in err


def test_named_dice_instance_turned_reference_fails(netlist, capsys):
    path = netlist(swap("\\hold.dice"), what="hold.dice, a named rhbd_dffdice_x1, swapped to the reference")
    code, out, err = run(path, capsys)
    assert code == 1
    assert "hold.dice (rhbd_dffdicecom_x1" in err


def test_named_reference_turned_dice_passes(netlist, capsys):
    path = netlist((" rhbd_dffdicecom_x1 keep (", " rhbd_dffdice_x1 keep ("), what="keep swapped to rhbd_dffdice_x1")
    code, out, err = run(path, capsys)
    assert code == 0, err
    assert "rhbd_dffdice_x1              5      1  yes" in out


def test_missing_netlist_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "6_final.v", capsys)
    assert code == 1
    assert "6_final.v: cannot read (No such file or directory)" in err


def test_truncated_module_fails(netlist, capsys):
    text = ROUTED.read_text()
    path = netlist(what="endmodule and the assigns cut off", text=text[:text.index(" assign")])
    code, out, err = run(path, capsys)
    assert code == 1
    assert "the netlist ends inside a module" in err


def test_statement_cut_off_fails(netlist, capsys):
    text = ROUTED.read_text()
    path = netlist(what="netlist cut inside an instance", text=text[:text.index("\\state[1]$_DFF_P_  (") + 30])
    code, out, err = run(path, capsys)
    assert code == 1
    assert "the netlist ends inside a module" in err


@pytest.mark.parametrize("edit, message", [
    (("rhbd_dffdice_x1 \\state[1]$_DFF_P_  (", "rhbd_dffdice_x1 ("), "expected a name, found '\\('"),
    ((".Q(\\state[1] ));", ".Q(\\state[1] ))"), "expected ';', found 'rhbd_dffdice_x1'"),
    (("(.CLK(clknet_0_clock),\n    .D(data),", "(clknet_0_clock,\n    data,"), "expected '.', found 'clknet_0_clock'"),
    ((".D(data),", ".D(data,"), "expected '\\)', found ','"),
    ((".D(data),", ".D(data;"), "expected '\\)', found ';'"),
    ((".D(data),", ".D(),"), None),
    ((".D(data),", ".D(data[2:0]),"), None),
    ((".D(data),", ".D({data, 1'b0}),"), None),
    ((".D(data),", ".D(data + 1),"), "cannot read '\\+ 1"),
    ((" wire \\state[0] ;", " wire \\state[0] "), "routed.v:16: expected ',' or ';', found 'wire'"),
    ((" wire clknet_0_clock;", " wire clknet_0_clock"), "routed.v:20: expected ',' or ';', found 'rhbd_tap'"),
    ((" assign out[2] = \\chain[0] ;", " assign out[2] = \\chain[0] "), "expected ';', found 'assign'"),
    ((" assign out[2] = \\chain[0] ;", " assign out[2] = @chain ;"), "cannot read '@chain"),
    ((" rhbd_tap TAP_TAPCELL_ROW_0_0 ();", " rhbd_tap ();"), "expected a name, found '\\('"),
])
def test_unparseable_line_fails(netlist, capsys, edit, message):
    path = netlist(edit, what=f"{edit[0]!r} garbled")
    code, out, err = run(path, capsys)
    if message is None:
        assert code == 0, err
        return
    assert code == 1
    assert re.match(r"rhbd.blockcheck: \S*routed.v:\d+: ", err) and re.search(message, err), err


def test_netlist_without_flipflops_fails(netlist, capsys):
    head, blocks, tail = instance_blocks(ROUTED.read_text())
    kept = [block for block in blocks if "_dff" not in block]
    assert len(kept) == 2
    path = netlist(what="every flip-flop removed", text=head + "".join(kept) + tail)
    code, out, err = run(path, capsys)
    assert code == 1
    assert "holds no flip-flop of rhbd_dffdice_x1, rhbd_dffdicecom_x1" in err


def test_empty_netlist_fails(netlist, capsys):
    code, out, err = run(netlist(what="empty netlist", text=""), capsys)
    assert code == 1
    assert "expected the one flat module demo, found none" in err


def test_netlist_of_another_module_fails(netlist, capsys):
    path = netlist(("module demo (", "module nodemo ("), what="module renamed")
    code, out, err = run(path, capsys)
    assert code == 1
    assert "expected the one flat module demo, found nodemo" in err


def test_hierarchical_netlist_fails(netlist, capsys):
    text = ROUTED.read_text()
    path = netlist(what="a second module", text=text + "\nmodule inner (a);\n input a;\nendmodule\n")
    code, out, err = run(path, capsys)
    assert code == 1
    assert "found demo, inner" in err


def test_instance_named_twice_fails(netlist, capsys):
    path = netlist(("\\state[2]$_DFF_P_  (", "\\state[1]$_DFF_P_  ("), what="two instances of one name")
    code, out, err = run(path, capsys)
    assert code == 1
    assert "instance state[1]$_DFF_P_ appears twice" in err


def test_garbled_separation_cells_fail(rule_copy, capsys):
    rules = rule_copy('separation_cells     = ["rhbd_dffdice_x1", "rhbd_dffdicer_x1"]', 'separation_cells     = "rhbd_dffdice_x1"')
    code, out, err = run(ROUTED, capsys, rules=rules)
    assert code == 1
    assert "topology.separation_cells must be a list of names" in err


def test_rule_table_decides_the_separation_cells(rule_copy, capsys):
    rules = rule_copy('separation_cells     = ["rhbd_dffdice_x1", "rhbd_dffdicer_x1"]', "separation_cells     = []")
    code, out, err = run(ROUTED, capsys, rules=rules)
    assert code == 1
    assert "3 flip-flops are neither named" in err
