import math

import numpy
import pytest

from benches.settling import METER_LEVELS, nodes, schedule, settling_time, time_constant

TAU = 100e-9
START, STOP = 1e-6, 5e-6


def exponential(step, tau=TAU):
    time = numpy.linspace(0, 6e-6, 60001)
    value = numpy.where(time < START, 0.3, 0.3 + step * (1 - numpy.exp(-(time - START) / tau)))
    return time, value


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_exponential_in_both_directions(step):
    time, value = exponential(step)
    settle, level = settling_time(time, value, START, STOP, tolerance=0.5e-3)
    assert settle == pytest.approx(TAU * math.log(0.5 / 0.5e-3), rel=0.01)
    assert level == pytest.approx(0.3 + step, abs=1e-6)


def test_slower_step_takes_longer():
    fast = settling_time(*exponential(0.5, TAU), START, STOP)[0]
    slow = settling_time(*exponential(0.5, 2 * TAU), START, STOP)[0]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_level_already_there_settles_at_once():
    time = numpy.linspace(0, 6e-6, 601)
    assert settling_time(time, numpy.full_like(time, 0.8), START, STOP) == (0.0, pytest.approx(0.8))


def test_still_moving_at_the_end_fails():
    time, value = exponential(0.5, tau=2e-6)
    with pytest.raises(ValueError, match="still moving"):
        settling_time(time, value, START, STOP)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1e-6, 2e-6], [0.1, float("nan"), 0.1]),
    ([0.0, 2e-6, 1e-6], [0.1, 0.1, 0.1]),
    ([0.0, 1e-6], [0.1, 0.1, 0.1]),
])
def test_garbled_input_fails(time, value):
    with pytest.raises(ValueError):
        settling_time(time, value, 0.0, 1e-6)


def test_window_outside_the_run_fails():
    time, value = exponential(0.5)
    with pytest.raises(ValueError, match="outside"):
        settling_time(time, value, START, 7e-6)


def test_extracted_comparator_gives_the_flat_bottom_plate(run_folder, monkeypatch):
    netlist = run_folder / "cells.spice"
    netlist.write_text(".subckt comparator vdd vss clk\n.ends\n.subckt col_tg a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert nodes() == ("xcore.snode", "xcore.xcmp.xsampler_bp")


def test_schematic_comparator_gives_the_sampler_instance(run_folder, monkeypatch):
    netlist = run_folder / "cells.spice"
    netlist.write_text(".subckt cmp_sampler vdd vss\n.ends\n.subckt comparator vdd vss clk\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert nodes() == ("xcore.snode", "xcore.xcmp.xsampler.bp")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert nodes() == ("xcore.snode", "xcore.xcmp.xsampler.bp")


def settle_from(start, step, tau, stop=400e-6, count=400001):
    time = numpy.linspace(0, stop, count)
    value = numpy.where(time < start, 0.6, 0.6 + step * (1 - numpy.exp(-(time - start) / tau)))
    return time, value


@pytest.mark.parametrize("step", [0.005, -0.005])
def test_time_constant_of_a_level_still_moving(step):
    tau = 60e-6
    time, value = settle_from(10e-6, step, tau)
    found, rest = time_constant(time, value, 10e-6, 30e-6)
    assert found == pytest.approx(tau, rel=1e-3)
    # what is still to come at the end of the window, in the step's own direction
    assert rest == pytest.approx(step * math.exp(-20e-6 / tau), rel=1e-3)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_time_constant_of_a_settled_level(step):
    tau = 0.5e-6
    time, value = settle_from(10e-6, step, tau, stop=40e-6)
    found, rest = time_constant(time, value, 10e-6, 30e-6)
    assert found == pytest.approx(tau, rel=0.01)
    assert rest == 0.0


def test_time_constant_doubles_with_the_load():
    single = time_constant(*settle_from(10e-6, 0.005, 20e-6), 10e-6, 30e-6)[0]
    double = time_constant(*settle_from(10e-6, 0.005, 40e-6), 10e-6, 30e-6)[0]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_a_flat_level_has_no_time_constant():
    time = numpy.linspace(0, 40e-6, 401)
    assert time_constant(time, numpy.full_like(time, 0.7), 10e-6, 30e-6) == (0.0, 0.0)


def test_a_level_that_moves_faster_later_fails():
    time = numpy.linspace(0, 40e-6, 4001)
    value = 0.6 + 1e6 * (time - 10e-6) ** 2 * (time > 10e-6)
    with pytest.raises(ValueError, match="one exponential"):
        time_constant(time, value, 10e-6, 30e-6)


def test_time_constant_of_garbled_input_fails():
    with pytest.raises(ValueError):
        time_constant([0.0, 1e-6, 2e-6], [0.1, float("nan"), 0.1], 0.0, 1e-6)


def test_schedule_clears_and_sets_the_meter_at_each_level():
    force, line, windows, stop = schedule(1.62)
    names = [name for name, *_ in windows]
    for level in METER_LEVELS:
        assert f"meter_{level * 1e3:.0f}mv_clear" in names and f"meter_{level * 1e3:.0f}mv_set" in names
    # the pin TG line starts on, ends off, and only ever sits at 0 or vdd
    assert line[0][1] == 1.62 and line[-1][1] == 0.0
    assert {value for _, value in line} == {0.0, 1.62}
    assert [time for time, _ in force] == sorted(time for time, _ in force)
    assert max(value for _, value in force) <= 1.62 - 0.02 and stop == force[-1][0]
    stairs = [level for name, part, _, _, level in windows if name.startswith("stair") and part == "pin"]
    assert stairs[0] == pytest.approx(0.55) and stairs[-1] == pytest.approx(0.9) and len(stairs) == 71
