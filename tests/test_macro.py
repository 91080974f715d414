import pytest

from benches import macro

BLOCKS = {"sram6t", "probe_cell", "cal_cell", "probe_row", "cal_row", "row_driver", "col_tg", "col_io", "pad_tg",
          "cmp_bias", "cmp_sampler", "cmp_latch", "cmp_trim", "cmp_sr", "cmp_phase"}


def stems(paths):
    return {path.stem for path in paths}


def test_every_block_when_nothing_is_defined():
    assert stems(macro.block_files()) == BLOCKS


def test_a_drawn_block_is_not_included_again():
    text = "* col_tg, extracted by Magic\n.subckt col_tg cfrc csns gf fbus gq qbus gqb qbbus vdd vss\n.ends col_tg\n"
    found = stems(macro.block_files(macro.defined_subcircuits(text)))
    assert found == BLOCKS - {"col_tg"}


def test_a_whole_netlist_needs_no_block():
    text = "".join(f".SUBCKT {name} a b\n.ends\n" for name in sorted(BLOCKS))
    assert stems(macro.block_files(macro.defined_subcircuits(text))) == set()


def test_a_netlist_with_no_subcircuit_needs_every_block():
    assert stems(macro.block_files(macro.defined_subcircuits("* empty\nx1 a b col_tg\n"))) == BLOCKS


def test_conditions_include_the_others_beside_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt col_tg cfrc csns gf fbus gq qbus gqb qbbus vdd vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    _, _, text = macro.conditions()
    included = [line.split()[1] for line in text.splitlines()]
    assert included[:2] == [str(header), str(netlist)]
    assert {path.rsplit("/", 1)[1][:-6] for path in included[2:]} == BLOCKS - {"col_tg"}


def test_the_drawn_comparator_is_not_included_again(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT comparator vdd vss clk inp inn\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert macro.comparator_includes() == []


def test_the_schematic_comparator_comes_with_its_leaves(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmp_latch a b\n.ends\n.subckt comparator_test a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SNM_COMPARATOR", raising=False)
    assert macro.comparator_includes() == [f".include {macro.ROOT / 'spice/comparator.spice'}"]


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(FileNotFoundError):
        macro.comparator_includes()
