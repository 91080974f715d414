import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
import trim  # noqa: E402
import trimsweep  # noqa: E402
from cmp_drive import Bench, SimulationError, code_pins, environment  # noqa: E402
from cmp_measure import (  # noqa: E402
    BOLTZMANN,
    input_noise,
    sinc_weighted_power,
    sweep_figures,
)

VDD = 1.8


def linear_offsets(unit=0.5e-3, zero=1e-3):
    return {code: zero + unit * code for code in range(-127, 128)}


def test_sweep_figures_of_a_straight_trim():
    figures = sweep_figures(linear_offsets())
    assert figures["range_positive_mv"] == pytest.approx(63.5)
    assert figures["range_negative_mv"] == pytest.approx(63.5)
    assert figures["step_max_mv"] == pytest.approx(0.5)
    assert figures["nonmonotonic_steps"] == 0


def test_sweep_figures_count_a_step_the_wrong_way():
    offsets = linear_offsets()
    offsets[32] = offsets[31] - 0.2e-3
    figures = sweep_figures(offsets)
    assert figures["nonmonotonic_steps"] == 1
    # the step after the dip is the largest, 0.7 + 0.5 mV
    assert figures["step_max_mv"] == pytest.approx(1.2)


@pytest.mark.parametrize("code, step", [(64, 1.9e-3), (-64, -1.9e-3)])
def test_sweep_figures_take_the_largest_step_on_either_side(code, step):
    offsets = linear_offsets()
    for other in range(code, 128 if code > 0 else -128, 1 if code > 0 else -1):
        offsets[other] += step - 0.5e-3 * (1 if code > 0 else -1)
    figures = sweep_figures(offsets)
    assert figures["step_max_mv"] == pytest.approx(1.9)
    assert figures["nonmonotonic_steps"] == 0


def test_sweep_figures_range_is_measured_from_code_zero():
    offsets = linear_offsets(zero=-4e-3)
    offsets[127] += 2e-3
    figures = sweep_figures(offsets)
    assert figures["range_positive_mv"] == pytest.approx(65.5)
    assert figures["range_negative_mv"] == pytest.approx(63.5)


def test_sweep_figures_need_every_code():
    offsets = linear_offsets()
    del offsets[-17]
    with pytest.raises(ValueError, match="-17"):
        sweep_figures(offsets)


def test_sweep_figures_reject_a_lost_offset():
    offsets = linear_offsets()
    offsets[5] = math.nan
    with pytest.raises(ValueError):
        sweep_figures(offsets)


def test_white_noise_averaged_over_a_window():
    frequency = numpy.logspace(3, 13, 4001)
    density = numpy.full_like(frequency, 10e-9)
    window = 2e-9
    assert sinc_weighted_power(frequency, density, window) == pytest.approx(10e-9**2 / (2 * window), rel=0.01)


def test_a_longer_window_halves_white_noise_power():
    frequency = numpy.logspace(3, 13, 4001)
    density = numpy.full_like(frequency, 10e-9)
    short = sinc_weighted_power(frequency, density, 1e-9)
    long = sinc_weighted_power(frequency, density, 2e-9)
    assert short / long == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("frequency, density", [([1e3, 1e2, 1e4], [1e-9] * 3), ([1e3, 1e4], [1e-9, -1e-9]),
                                                ([1e3, 1e4], [1e-9, math.nan]), ([1e3], [1e-9])])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        sinc_weighted_power(frequency, density, 1e-9)


def test_sampled_noise_alone_is_two_kt_over_c():
    # 100 fF plates with 125 fF at the top: 2 kT 125f / (100f)^2 at 300 K
    expected = math.sqrt(2 * BOLTZMANN * 300 * 125e-15 / 100e-15**2)
    assert input_noise(1e-30, 0.8, 125e-15, 100e-15, 300 - 273.15) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.322e-3, rel=0.01)


def test_latch_noise_is_referred_through_the_attenuation():
    tiny = 1e-30
    half = input_noise(1e-8, 0.5, tiny, 1e-12, 27)
    full = input_noise(1e-8, 1.0, tiny, 1e-12, 27)
    assert half / full == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("attenuation", [0.0, 1.5, math.nan])
def test_noise_with_a_bad_attenuation_fails(attenuation):
    with pytest.raises(ValueError):
        input_noise(1e-8, attenuation, 125e-15, 100e-15, 27)


@pytest.mark.parametrize("code, pins", [
    (0, {"trim_sign": 0, "trim6": 0, "trim5": 0, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0}),
    (127, {"trim_sign": 0, "trim6": 1, "trim5": 1, "trim4": 1, "trim3": 1, "trim2": 1, "trim1": 1, "trim0": 1}),
    (-1, {"trim_sign": 1, "trim6": 0, "trim5": 0, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 1}),
    (-96, {"trim_sign": 1, "trim6": 1, "trim5": 1, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0}),
    (33, {"trim_sign": 0, "trim6": 0, "trim5": 1, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 1}),
    (64, {"trim_sign": 0, "trim6": 1, "trim5": 0, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0}),
])
def test_code_pins(code, pins):
    assert code_pins(code) == pins


@pytest.mark.parametrize("code", [128, -128, 2.5])
def test_code_pins_out_of_range_fail(code):
    with pytest.raises(ValueError):
        code_pins(code)


class FakeComparator:
    """Decides high while the trim code is below the code where the offset crosses zero."""

    def __init__(self, crossing):
        self.crossing = crossing
        self.code = 0
        self.decisions = 0

    def decide(self):
        self.decisions += 1
        return self.code < self.crossing

    def track(self, difference=None, code=None):
        if code is not None:
            self.code = code


@pytest.mark.parametrize("crossing", [-40.5, 17.5])
def test_trim_search_through_the_bench_finds_the_split(crossing):
    comparator = FakeComparator(crossing)
    found = trim.trim_search(lambda code: trim.search_decision(comparator, code))
    assert found.code in (math.floor(crossing), math.ceil(crossing))


def test_noise_levels_need_every_value(tmp_path):
    path = tmp_path / "noise_levels.txt"
    path.write_text("integration_s = 2e-9\nattenuation = 0.7\n")
    with pytest.raises(ValueError, match="sampling_cap_f"):
        noise.read_levels(path)


def test_garbled_noise_levels_fail(tmp_path):
    path = tmp_path / "noise_levels.txt"
    path.write_text("integration_s 2e-9\n")
    with pytest.raises(ValueError):
        noise.read_levels(path)


def test_noise_figures_from_files(tmp_path):
    (tmp_path / "noise_levels.txt").write_text("integration_s = 2e-9\nattenuation = 0.8\nsampling_cap_f = 1e-13\n")
    frequency = numpy.logspace(3, 13, 2001)
    (tmp_path / "noise_spectrum.txt").write_text("".join(f"{f:.6e} 1.0e-08\n" for f in frequency))
    figures = noise.figures(tmp_path, 27)
    latch = 1e-8 / math.sqrt(2 * 2e-9) / 0.8
    assert figures["latch_noise_mv"] == pytest.approx(latch * 1e3, rel=0.01)
    assert figures["input_noise_mv"] ** 2 == pytest.approx(figures["latch_noise_mv"] ** 2 + figures["ktc_noise_mv"] ** 2,
                                                           rel=1e-3)


def test_missing_noise_spectrum_fails(tmp_path):
    (tmp_path / "noise_levels.txt").write_text("integration_s = 2e-9\nattenuation = 0.8\nsampling_cap_f = 1e-13\n")
    with pytest.raises(FileNotFoundError):
        noise.figures(tmp_path, 27)


def bench_header(run_folder, monkeypatch, netlist_text):
    netlist = run_folder / "netlist.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(run_folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    return environment()[3]


def test_extracted_comparator_is_not_defined_twice(run_folder, monkeypatch):
    header = bench_header(run_folder, monkeypatch, "* extracted\n.subckt comparator vdd vss clk\n.ends comparator\n")
    assert not any(line.endswith("spice/comparator.spice") for line in header)


def test_leaf_netlist_gets_the_comparator_level(run_folder, monkeypatch):
    text = ".subckt cmp_latch vdd vss\n.ends\n.subckt comparator_spare a\n.ends\n"
    header = bench_header(run_folder, monkeypatch, text)
    assert sum(line.endswith("spice/comparator.spice") for line in header) == 1


class LatchModel:
    """A comparator whose trip point rises by unit a code, with a jump of dnl at every
    32nd code where the segments take over from the binary bits. Near its trip point a decision
    follows the one before, by up to memory volts either way."""

    def __init__(self, unit, dnl=0.0, zero=1e-3, memory=0.0, wrong_way=None):
        self.unit, self.dnl, self.zero, self.memory = unit, dnl, zero, memory
        self.wrong_way = wrong_way
        self.input, self.code, self.decisions, self.last = 0.0, 0, 0, False

    def trip_point(self, code):
        point = self.zero + self.unit * code + self.dnl * int(code / 32)
        if self.wrong_way is not None and code >= self.wrong_way:
            # the step into wrong_way falls by a fifth of a unit
            point -= 1.2 * self.unit
        return point

    def track(self, difference=None, code=None):
        if difference is not None:
            self.input = difference
        if code is not None:
            self.code = code

    def decide(self):
        self.decisions += 1
        pull = self.memory if self.last else -self.memory
        self.last = self.input - self.trip_point(self.code) + pull > 0
        return self.last

    def offset(self, low, high, steps):
        for _ in range(steps):
            middle = (low + high) / 2
            if middle > self.trip_point(self.code):
                high = middle
            else:
                low = middle
        return (low + high) / 2


def sweep_errors(model, offsets):
    return [abs(offsets[code] - model.trip_point(code)) for code in range(-127, 128)]


@pytest.mark.parametrize("unit, dnl", [(0.24e-3, 0.0), (0.6e-3, 0.0), (0.24e-3, 0.3e-3), (0.6e-3, -0.4e-3)])
def test_sweep_brackets_every_code(unit, dnl):
    model = LatchModel(unit, dnl)
    offsets = trimsweep.sweep(model)
    assert max(sweep_errors(model, offsets)) <= trimsweep.FINE / 2 * 1.001
    assert sweep_figures(offsets)["nonmonotonic_steps"] == 0
    assert model.decisions < 5 * 255


def test_sweep_step_is_the_unit():
    model = LatchModel(0.5e-3)
    offsets = trimsweep.sweep(model)
    assert sweep_figures(offsets)["step_max_mv"] == pytest.approx(0.5, abs=0.05)
    assert sweep_figures(offsets)["range_positive_mv"] == pytest.approx(63.5, abs=0.05)


@pytest.mark.parametrize("code", [40, -40])
def test_sweep_finds_a_wrong_way_step(code):
    model = LatchModel(0.24e-3, wrong_way=code)
    offsets = trimsweep.sweep(model)
    assert sweep_figures(offsets)["nonmonotonic_steps"] == 1


def test_sweep_with_a_decision_that_remembers_the_one_before():
    # 20 uV of memory either way, as the drawn latch shows near its trip point
    model = LatchModel(0.24e-3, 0.3e-3, memory=20e-6)
    offsets = trimsweep.sweep(model)
    assert max(sweep_errors(model, offsets)) < trimsweep.FINE / 2 + 20e-6
    assert sweep_figures(offsets)["nonmonotonic_steps"] == 0


def test_bracket_walks_far_from_its_start():
    model = LatchModel(0.24e-3)
    found = trimsweep.bracket(model, 20, model.trip_point(20) - 10e-3)
    assert found == pytest.approx(model.trip_point(20), abs=0.03e-3)
    found = trimsweep.bracket(model, -20, model.trip_point(-20) + 10e-3)
    assert found == pytest.approx(model.trip_point(-20), abs=0.03e-3)


def test_bracket_fails_where_the_decision_never_flips():
    class Stuck(LatchModel):
        def decide(self):
            self.decisions += 1
            return True
    with pytest.raises(RuntimeError, match="did not flip"):
        trimsweep.bracket(Stuck(0.24e-3), 5, 0.0)


def test_prediction_steps_on_by_the_mean_step():
    offsets = {0: 0.0, 1: 1e-3, 2: 2e-3, 3: 3.5e-3}
    assert trimsweep.prediction(offsets, 1, 4) == pytest.approx(3.5e-3 + 3.5e-3 / 3)
    offsets = {0: 0.0, -1: -1e-3}
    assert trimsweep.prediction(offsets, -1, 2) == pytest.approx(-2e-3)
    assert trimsweep.prediction({0: 0.4e-3}, 1, 1) == pytest.approx(0.4e-3)


class StoppingLatch(LatchModel):
    """A latch whose transient stops short once, at a given decision, as ngspice does on a time
    step too small; recover starts it again."""

    def __init__(self, stop_at, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.stop_at, self.stopped, self.recoveries = stop_at, False, 0

    def track(self, difference=None, code=None):
        if self.stopped:
            raise AssertionError("a stopped transient was driven on")
        if self.decisions == self.stop_at:
            self.stop_at, self.stopped = None, True
            raise SimulationError("transient stopped at 1 s before 2 s")
        super().track(difference, code)

    def recover(self):
        self.stopped = False
        self.recoveries += 1


@pytest.mark.parametrize("stop_at", [40, 300])
def test_sweep_measures_a_code_again_after_the_transient_stops(stop_at):
    model = StoppingLatch(stop_at, 0.24e-3, 0.3e-3)
    offsets = trimsweep.sweep(model, model.recover)
    assert model.recoveries == 1
    assert max(sweep_errors(model, offsets)) <= trimsweep.FINE / 2 * 1.001
    assert len(offsets) == 255


def test_sweep_without_recovery_fails_where_the_transient_stops():
    model = StoppingLatch(40, 0.24e-3)
    with pytest.raises(SimulationError):
        trimsweep.sweep(model)


RC = """rc through an external source
vin in 0 dc 0 external
r1 in out 1k
c1 out 0 1n
.options reltol=1e-6
.end
"""


def pulse_points(bench):
    start = bench.points
    for level in (1.0, 0.0):
        bench.set("vin", level, 1e-9)
        bench.advance(3e-6)
    return bench.points - start


def test_tolerance_changes_at_a_restart_only():
    # Comparator.tolerance rests on this: a resumed transient keeps the options it started with
    with Bench(RC, max_step=1e-6) as bench:
        bench.advance(1e-6)
        pulse_points(bench)
        tight = pulse_points(bench)
        bench.library.command("option reltol=1e-2")
        assert pulse_points(bench) == tight
        bench.restart()
        bench.advance(1e-6)
        assert pulse_points(bench) < 0.6 * tight
