import re

import numpy
import pytest

from benches import drop, macro, model, snm

VDD, CELL = 1.98, 1.62


def sources(text):
    return {words[0]: words[1:] for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("v") and "dc" in words}


def sweeps(text):
    return [tuple(float(value) for value in line.split()[2:]) for line in text.splitlines()
            if line.startswith("dc vforce")]


def alters(text, prefix):
    return {float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"alter {prefix}")}


def nodeset_levels(text):
    return {float(value) for value in re.findall(r"=(\S+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".nodeset")))}


def test_cell_supply_defaults_to_vdd():
    assert macro.cell_supply(VDD, {}) == VDD


@pytest.mark.parametrize("text, expected", [("1.62", 1.62), ("1.98", 1.98), ("1.0", 1.0)])
def test_cell_supply_reads_volts(text, expected):
    assert macro.cell_supply(VDD, {"SNM_VDD_CELL": text}) == expected


@pytest.mark.parametrize("text", ["2.0", "1.981", "0.99", "-1.62", "0", "nan", "inf"])
def test_cell_supply_out_of_range_fails(text):
    with pytest.raises(RuntimeError, match="outside"):
        macro.cell_supply(VDD, {"SNM_VDD_CELL": text})


@pytest.mark.parametrize("text", ["", "1.62V", "one", "1,62"])
def test_cell_supply_garbled_fails(text):
    with pytest.raises(RuntimeError, match="not a voltage"):
        macro.cell_supply(VDD, {"SNM_VDD_CELL": text})


def test_bare_levels_follow_the_cell_supply():
    assert snm.bare_levels("hold", CELL) == (0, CELL, CELL)
    assert snm.bare_levels("read", CELL) == (CELL, CELL, CELL)
    # write pulls bl low, not blb
    assert snm.bare_levels("write", CELL) == (CELL, 0, CELL)


def test_snm_deck_splits_the_supplies():
    text = snm.deck(VDD, "* header", {"read_cell_h0": ("read_snm", snm.ROW, 0, "read"),
                                     "write_cell_h1": ("write_snm", snm.ROW, 1, "write")}, CELL)
    found = sources(text)
    assert found["vvdd"] == ["vdd", "0", "dc", str(VDD)]
    assert found["vcell"] == ["vdd_cell", "0", "dc", str(CELL)]
    assert sweeps(text) == [(0, CELL, snm.STEP), (0, CELL, snm.STEP)]
    # the array lines drive the periphery at vdd, the bare cell sits at vdd_cell
    assert alters(text, "vl_") == {0, VDD}
    assert alters(text, "vbwl") == {CELL}
    assert alters(text, "vbbl") == {CELL, 0}
    assert alters(text, "vbblb") == {CELL}
    assert nodeset_levels(text) == {0, CELL}
    bare = next(line for line in text.splitlines() if line.startswith("xbare"))
    assert bare.split()[-3:] == ["vdd_cell", "0", "sram6t"]


def test_snm_deck_ties_the_supplies_by_default():
    text = snm.deck(VDD, "* header", {"hold_cal_h0": ("hold_snm", 8, 0, "hold")})
    assert sources(text)["vcell"][-1] == str(VDD)
    assert sweeps(text) == [(0, VDD, snm.CAL_STEP)]
    assert alters(text, "vbbl") == {VDD}


def test_drop_deck_sweeps_to_the_cell_supply():
    text = drop.deck(VDD, "* header", drop.uniform(1), CELL)
    assert sources(text)["vcell"][-1] == str(CELL)
    assert sweeps(text) == [(0, CELL, drop.STEP)] * 4
    assert alters(text, "vl_") == {0, VDD}
    # every unselected cell holds q = 1 at the cell supply
    assert nodeset_levels(text) == {0, CELL}
    assert f"xcore.xr0.xc0.q)={CELL}" in text


def test_bare_snm_runs_at_the_cell_supply(tmp_path, monkeypatch):
    decks = []

    def fake_batch(deck, folder, name):
        decks.append(deck)
        force = numpy.linspace(0, CELL, 200)
        output = CELL / 2 * (1 - numpy.tanh(20 * (force - CELL / 2)))
        numpy.savetxt(folder / f"{name}.txt", numpy.column_stack([force, output, output]))

    monkeypatch.setattr(snm, "run_batch", fake_batch)
    snm.bare_snm(tmp_path, VDD, "* header", "read", CELL)
    found = sources(decks[0])
    assert found["vcell"] == ["vdd_cell", "0", "dc", str(CELL)]
    assert found["vwl"][-1] == found["vbl"][-1] == found["vblb"][-1] == str(CELL)
    assert f"dc vin 0 {CELL} 0.001" in decks[0]
    assert "xbare bl blb wl q qb in in vdd_cell 0 sram6t" in decks[0].splitlines()


def test_bare_snm_with_a_short_sweep_fails(tmp_path, monkeypatch):
    def short_batch(deck, folder, name):
        numpy.savetxt(folder / f"{name}.txt", numpy.zeros((5, 3)))

    monkeypatch.setattr(snm, "run_batch", short_batch)
    with pytest.raises(RuntimeError, match="three columns"):
        snm.bare_snm(tmp_path, VDD, "* header", "hold", CELL)


def test_model_cell_deck_runs_at_the_cell_supply():
    text = model.cell_deck(CELL, "* header")
    assert sources(text)["vcell"][-1] == str(CELL)
    assert set(sweeps(text)) == {(0, CELL, model.CELL_STEP)}
    assert alters(text, "vbl ") == {CELL, CELL - model.BITLINE_SHIFT, 0, model.BITLINE_SHIFT}


def test_model_bench_refuses_a_lowered_cell_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SNM_VDD_CELL", str(CELL))
    monkeypatch.setattr(model, "run_batch", lambda *args: pytest.fail("ran a simulation"))
    with pytest.raises(RuntimeError, match="SNM_VDD_CELL"):
        model.main()
