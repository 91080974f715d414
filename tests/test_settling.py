import math

import numpy
import pytest

from benches.settling import nodes, settling_time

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
