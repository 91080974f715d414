import math

import numpy
import pytest

from benches import model as bench
from snmtester import model

CELL = dict(snm=0.4, path_gain=-0.5, curvature=200.0, bitline_gain=-0.8, bitline_current=50e-6,
            bar_gain=0.1, bar_current=10e-6)
PATH = dict(cell_resistance=10e3, cell_leakage=1e-9, column_resistance=1e3, pad_resistance=500.0,
            mux_resistance=1e3, mux_leakage=2e-9, bitline_resistance=20.0, bar_resistance=80.0)
COMPARATOR = dict(trimmed_offset=-0.3e-3, trim_step=0.8e-3, held_drift=0.5e-3, noise=0.5e-3)


def figures(**changes):
    return (model.Cell(**(CELL | changes.get("cell", {}))), model.Path(**(PATH | changes.get("path", {}))),
            model.Comparator(**(COMPARATOR | changes.get("comparator", {}))))


def test_path_term_counts_every_leakage_path():
    cell, path, _ = figures()
    # u = 11 nA 10k + 4 nA 1k + 32 nA 500 + 2 nA (1k + 1k + 10k) = 154 uV, times |g_p| = 0.5
    assert model.path_term(cell, path) == pytest.approx(77e-6, rel=1e-12)


def test_bitline_term_adds_both_bitlines():
    cell, path, _ = figures()
    # 0.8 x 50 uA x 20 Ohm + 0.1 x 10 uA x 80 Ohm
    assert model.bitline_term(cell, path) == pytest.approx(0.8e-3 + 80e-6, rel=1e-12)


def test_a_gain_of_either_sign_adds():
    cell, path, _ = figures()
    flipped, _, _ = figures(cell={"path_gain": 0.5, "bitline_gain": 0.8, "bar_gain": -0.1})
    assert model.path_term(flipped, path) == model.path_term(cell, path)
    assert model.bitline_term(flipped, path) == model.bitline_term(cell, path)


def test_force_level_and_bisection_terms():
    cell, _, _ = figures()
    assert model.force_level_term(cell, model.Reading(force_step=5e-3)) == pytest.approx(200 * 25e-6 / 8, rel=1e-12)
    assert model.bisection_term(model.Reading(force_step=5e-3, window=0.01, steps=6)) == pytest.approx(0.01 / 128, rel=1e-12)


@pytest.mark.parametrize("trimmed, expected", [(-0.3e-3, 0.4e-3 + 0.5e-3), (0.6e-3, 0.6e-3 + 0.5e-3)],
                         ids=["half_step_larger", "offset_larger"])
def test_offset_term_takes_the_larger_of_offset_and_half_step(trimmed, expected):
    _, _, comparator = figures(comparator={"trimmed_offset": trimmed, "held_drift": -0.5e-3})
    assert model.offset_term(comparator) == pytest.approx(expected, rel=1e-12)


def test_noise_falls_with_the_root_of_the_decisions():
    _, _, comparator = figures()
    one = model.noise_term(comparator, model.Reading(force_step=5e-3, decisions=1))
    four = model.noise_term(comparator, model.Reading(force_step=5e-3, decisions=4))
    assert one == pytest.approx(0.5e-3, rel=1e-12)
    assert four == pytest.approx(0.25e-3, rel=1e-12)


def test_voltmeter_reading_has_no_comparator_terms():
    cell, path, comparator = figures()
    terms = model.error(cell, path, model.Reading(force_step=5e-3), comparator)
    assert terms.offset == terms.noise == terms.bisection == 0
    expected = 100 * (77e-6 + 0.88e-3 + 6.25e-4) / 0.4
    assert terms.total_pct == pytest.approx(expected, rel=1e-12)


def test_comparator_reading_adds_its_terms():
    cell, path, comparator = figures()
    terms = model.error(cell, path, model.Reading(force_step=5e-3, window=0.01, steps=6, decisions=4), comparator)
    volts = 77e-6 + 0.88e-3 + 6.25e-4 + 0.9e-3 + 0.25e-3 + 0.01 / 128
    assert terms.total_pct == pytest.approx(100 * volts / 0.4, rel=1e-12)
    with pytest.raises(ValueError, match="comparator"):
        model.error(cell, path, model.Reading(force_step=5e-3, decisions=4))


@pytest.mark.parametrize("values, message", [
    ({key: value for key, value in PATH.items() if key != "cell_leakage"}, "missing"),
    (PATH | {"cell_leakge": 1e-9}, "unknown"),
])
def test_missing_or_unknown_parameter_fails(values, message):
    with pytest.raises(ValueError, match=message):
        model.Path.from_mapping(values)


@pytest.mark.parametrize("change, message", [
    ({"cell_leakage": float("nan")}, "nan"),
    ({"cell_leakage": "1e-9 A"}, "not a number"),
    ({"cell_leakage": -1e-9}, "negative"),
    ({"cell_resistance": 0.0}, "positive"),
], ids=["nan", "text", "negative", "zero"])
def test_garbled_parameter_fails(change, message):
    with pytest.raises(ValueError, match=message):
        model.Path(**(PATH | change))


def test_zero_bare_snm_fails():
    with pytest.raises(ValueError, match="snm"):
        model.Cell(**(CELL | {"snm": 0.0}))


def test_curvature_of_a_parabola():
    force = numpy.linspace(0, 1.8, 1801)
    assert bench.curvature(force, 3.0 * force**2, 0.9, 0.005) == pytest.approx(6.0, rel=1e-6)
    assert bench.curvature(force, -3.0 * force**2, 0.9, 0.005) == pytest.approx(6.0, rel=1e-6)
    assert bench.curvature(force, 0.5 * force, 0.9, 0.005) == pytest.approx(0.0, abs=1e-6)


def test_cell_tg_is_taken_from_probe_cell():
    lines = bench.cell_tg()
    assert lines[0].startswith(".subckt cell_tg")
    assert "sky130_fd_pr__nfet_01v8 w=0.42" in lines[1]
    assert "sky130_fd_pr__pfet_01v8 w=0.42" in lines[2]


def test_garbled_sweep_table_fails(tmp_path):
    (tmp_path / "short.txt").write_text("0 1 2\n0.1 1 2\n")
    with pytest.raises(RuntimeError, match="columns"):
        bench.table(tmp_path / "short.txt", 2)
    rows = "\n".join(f"{0.1 * k} {'nan' if k == 5 else 1.0} 2.0" for k in range(20))
    (tmp_path / "nan.txt").write_text(rows + "\n")
    with pytest.raises(RuntimeError, match="finite"):
        bench.table(tmp_path / "nan.txt", 2)


def test_bare_cell_figures_of_a_known_butterfly(tmp_path):
    # an ideal symmetric half-cell whose square is known, with no bitline in hold
    force = numpy.linspace(0, 1.8, 1801)
    output = 0.9 * (1 - numpy.tanh(8 * (force - 0.9)))
    zeros = numpy.zeros_like(force)
    numpy.savetxt(tmp_path / "cell_hold.txt", numpy.column_stack([force, output, output, zeros, zeros]))
    cell, signed, corners, split = bench.cell_figures(tmp_path, "hold")
    assert split == 0
    assert signed == pytest.approx(cell.snm)
    assert 0.3 < cell.snm < 0.9
    assert cell.bitline_current == cell.bar_current == 0
    # a square's corners lie on the curves
    left_in, left_out, right_in, right_out = corners
    assert numpy.interp(left_in, force, output) == pytest.approx(left_out, abs=2e-3)
    assert numpy.interp(right_in, force, output) == pytest.approx(right_out, abs=2e-3)
    # output minus input error of u on both curves: 0 < |g_p| <= 1 for a square between them
    assert 0 < abs(cell.path_gain) <= 1.05
    assert math.isfinite(cell.curvature) and cell.curvature > 0


def test_records_read_each_seed_code_and_fail_on_a_garbled_log(tmp_path):
    from doc import model_records

    for sample, text in ((1, "trim_code = -3\ndecisions = 40\n"), (2, "trim_code = 5\n")):
        folder = tmp_path / f"trim/spec/trim/tt_temp_27.0_vdd_1.8_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    assert list(model_records.trim_codes(tmp_path, "tt").values()) == [-3, 5]
    (folder / "command.log").write_text("trim_code = 5\ntrim_code = 6\n")
    with pytest.raises(ValueError, match="2 trim codes"):
        model_records.trim_codes(tmp_path, "tt")
    with pytest.raises(FileNotFoundError):
        model_records.trim_codes(tmp_path, "fs_hot")
    with pytest.raises(FileNotFoundError, match="did not run"):
        model_records.parameters(tmp_path, "tt")


def test_records_predictions_fall_with_decisions():
    from doc import model_records

    record = {"comparator": COMPARATOR, "reading": {"force_step": 5e-3, "window": 0.01, "steps": 6, "decisions": 0},
              "refined": {"force_step": 5e-3, "window": 0.01, "steps": 6, "decisions": 1}}
    record |= {mode: {"cell": CELL, "path": PATH} for mode in model.MODES}
    rows = model_records.predictions(record)
    read = rows["read"]
    assert read[0] == pytest.approx(100 * (77e-6 + 0.88e-3 + 6.25e-4) / 0.4, rel=1e-12)
    assert all(later < earlier for earlier, later in zip(read[1:], read[2:]))
    with pytest.raises(ValueError, match="missing"):
        model_records.predictions(record | {"comparator": {key: 0.1e-3 for key in ("trimmed_offset", "trim_step", "held_drift")}})
