import math
import numpy
import pytest

from fake_probe import FakeProbe
from snmtester import butterfly, procedure
from snmtester.search import OutOfRange

FINE = numpy.linspace(0, 1.8, 18001)


def test_levels():
    levels = procedure.levels(1.8, 0.005)
    assert levels.size == 361
    assert levels[0] == 0 and levels[-1] == 1.8
    assert numpy.diff(levels).max() <= 0.005 + 1e-12


def test_trim_cancels_offset_and_reads_path_drop():
    probe = FakeProbe()
    result = procedure.trim(probe, col=4)
    # trip point 12 mV - 0.4 mV per code; the comparator sees vdd/2 less the 15 mV cal drop,
    # so decisions split where 12 - 0.4 k = -15 mV, at code 67.5
    assert result.code in (67, 68)
    assert result.drop == pytest.approx(0.015, abs=1e-12)
    assert probe.code == result.code
    assert probe.configs[0] == ("hold_snm", 8, 0)
    assert probe.decisions == 32 * result.calls
    assert probe.points == 1


def test_trim_out_of_range_is_reported():
    probe = FakeProbe(offset=0.080)
    with pytest.raises(OutOfRange) as caught:
        procedure.trim(probe)
    assert caught.value.code == 127


@pytest.mark.parametrize("op", ["hold_snm", "read_snm", "write_snm"])
def test_measure_recovers_snm(op):
    probe = FakeProbe()
    trimmed = procedure.trim(probe)
    forces = procedure.levels(probe.vdd, 0.005)
    decisions, points = probe.decisions, probe.points
    result = procedure.measure(probe, op, 3, 2, forces, drop=trimmed.drop)

    truth = procedure.SNM[op](*probe.curves(op, FINE))
    assert butterfly.error_pct(result.snm, truth) < 0.1
    uncorrected = procedure.SNM[op](result.raw[0], result.raw[1])
    assert butterfly.error_pct(uncorrected, truth) > 10 * butterfly.error_pct(result.snm, truth)

    plain = FakeProbe()
    changed = sum(
        numpy.count_nonzero(result.raw[half].outputs != procedure.sweep(plain, op, 3, 2, half, forces).outputs)
        for half in (0, 1)
    )
    assert 0 < changed <= refined_points(op, forces)
    # a refined level takes two readings on this probe, which settles at once
    assert result.points == 4 * forces.size + 2 * refined_points(op, forces)
    assert result.decisions == refined_points(op, forces) * 7 * 8
    assert probe.decisions - decisions == result.decisions
    assert probe.points - points == result.points


def refined_points(op, forces):
    probe = FakeProbe()
    raw = [procedure.sweep(probe, op, 3, 2, half, forces) for half in (0, 1)]
    positions = procedure.corners(op, raw[0], raw[1])
    return sum(len(procedure.nearest(forces, positions[half], 2)) for half in (0, 1))


def test_refine_moves_back_by_trim_drop():
    probe = FakeProbe(noise=1e-6)
    trimmed = procedure.trim(probe)
    probe.configure("read_snm", 1, 1, 0, 0)
    forces = numpy.linspace(0, 1.8, 37)
    rough = procedure.sweep(probe, "read_snm", 1, 1, 0, forces)
    kept = procedure.refine(probe, rough, [10, 20], drop=trimmed.drop, window=0.02, steps=12)
    assert kept.outputs[[10, 20]] == pytest.approx(rough.outputs[[10, 20]], abs=0.5e-3)
    ignored = procedure.refine(probe, rough, [10, 20], window=0.02, steps=12)
    assert ignored.outputs[[10, 20]] - rough.outputs[[10, 20]] == pytest.approx([0.015] * 2, abs=0.5e-3)
    assert numpy.array_equal(kept.outputs[:10], rough.outputs[:10])


def test_write_row_configures_each_column():
    probe = FakeProbe()
    procedure.write_row(probe, 6, [1, 0, 1])
    assert probe.configs == [("write", 6, 0)] * 3 + [("idle", 0, 0)]
    assert probe.time == pytest.approx(3 * procedure.WRITE_TIME)


def test_measure_rejects_other_ops():
    with pytest.raises(ValueError):
        procedure.measure(FakeProbe(), "read", 0, 0, procedure.levels(1.8))


def test_refine_outside_window_raises():
    probe = FakeProbe()
    probe.configure("read_snm", 1, 1, 0, 0)
    forces = numpy.linspace(0, 1.8, 37)
    rough = procedure.sweep(probe, "read_snm", 1, 1, 0, forces)
    # untrimmed, the comparator trips 12 mV off the reading, beyond a 5 mV window
    with pytest.raises(ValueError, match="outside"):
        procedure.refine(probe, rough, [10], window=0.005)


def test_measure_records_its_curves_before_the_snm():
    probe = FakeProbe()
    trimmed = procedure.trim(probe)
    forces = procedure.levels(probe.vdd, 0.02)
    seen = []
    result = procedure.measure(probe, "read_snm", 3, 2, forces, drop=trimmed.drop,
                               record=lambda raw, cal: seen.append((raw, cal)))
    assert len(seen) == 1
    raw, cal = seen[0]
    assert numpy.array_equal(raw[1].outputs, result.raw[1].outputs)
    assert numpy.array_equal(cal[0].outputs, result.cal[0].outputs)


@pytest.mark.parametrize("drift", [0.003, -0.003])
def test_held_offset_follows_the_comparator_after_the_trim(drift):
    probe = FakeProbe(noise=1e-6)
    trimmed = procedure.trim(probe)
    resolution = 0.04 / 2 ** 8
    # the code cancels the drop to within half a code of 0.4 mV
    assert procedure.held_offset(probe) == pytest.approx(trimmed.drop, abs=0.2e-3 + resolution)
    trip = probe.offset + probe.per_code * probe.code
    assert procedure.held_offset(probe) == pytest.approx(-trip, abs=resolution)
    # a trip point raised by the drift lowers the comparator's level by as much
    probe.offset += drift
    shift = procedure.held_offset(probe)
    assert shift == pytest.approx(-trip - drift, abs=resolution)
    assert probe.configs[-1] == ("hold_snm", 8, 0)

    probe.configure("read_snm", 1, 1, 0, 0)
    forces = numpy.linspace(0, 1.8, 37)
    rough = procedure.sweep(probe, "read_snm", 1, 1, 0, forces)
    kept = procedure.refine(probe, rough, [10, 20], drop=shift, window=0.02, steps=12)
    assert kept.outputs[[10, 20]] == pytest.approx(rough.outputs[[10, 20]], abs=0.5e-3)
    stale = procedure.refine(probe, rough, [10, 20], drop=trimmed.drop, window=0.02, steps=12)
    assert stale.outputs[[10, 20]] - rough.outputs[[10, 20]] == pytest.approx([-drift] * 2, abs=0.7e-3)


def test_held_offset_outside_its_window_fails():
    probe = FakeProbe(noise=1e-6)
    procedure.trim(probe)
    # the level moves from 15 mV above the reading to 25 mV below it
    probe.offset += 0.04
    with pytest.raises(ValueError, match="outside"):
        procedure.held_offset(probe)


def test_trim_and_held_offset_wait_as_told():
    probe = FakeProbe(noise=1e-6)
    procedure.trim(probe, settle=20e-6)
    # the reading, then the meter bit cleared for the decisions
    assert probe.time == pytest.approx(20e-6 + probe.meter_clear_wait)
    procedure.held_offset(probe, level=0.3, settle=6e-6)
    assert probe.time == pytest.approx(26e-6 + 2 * probe.meter_clear_wait)
    assert probe.force == pytest.approx(0.3)


class SlowSense(FakeProbe):
    """The sense pin follows a force change with one time constant, as the cell's output does
    through the sense TGs into the voltmeter's cable."""

    def __init__(self, tau, **settings):
        super().__init__(**settings)
        self.tau = tau
        self.start_level, self.changed = 0.0, 0.0

    def apply_level(self, pin, volts):
        if pin == "force":
            self.start_level, self.changed = self.sense(), self.time
        super().apply_level(pin, volts)

    def sense(self):
        final = super().sense()
        return final - (final - self.start_level) * math.exp(-(self.time - self.changed) / self.tau)


def test_settled_reading_waits_for_the_pin():
    # a 1.5 V step with a 1 us time constant: 5 us leaves about 10 mV to go
    final = 1.5 - FakeProbe().path_drop(1.5)
    early = SlowSense(1e-6)
    early.configure("hold_snm", 8, 0, 0, 0)
    early.set_force(1.5)
    assert final - early.read_sense(5e-6) > 5e-3
    probe = SlowSense(1e-6)
    probe.configure("hold_snm", 8, 0, 0, 0)
    probe.set_force(1.5)
    assert abs(procedure.settled_reading(probe, 5e-6) - final) < 0.1e-3
    # 1 us readings after the first: from about 10 mV to under 0.03 mV a step takes six to nine
    assert 6 <= probe.points - 1 <= 9


def test_settled_reading_that_never_settles_fails():
    probe = SlowSense(1e-3)
    probe.configure("hold_snm", 8, 0, 0, 0)
    probe.set_force(1.5)
    with pytest.raises(ValueError, match="still moved"):
        procedure.settled_reading(probe, 5e-6)


def test_refine_after_a_large_step_reads_the_settled_level():
    # the sweep ends at vdd; the refined level is then reached by a step of about 1.5 V at the
    # cell's output, and 5 us of settling alone leaves the comparator more than 5 mV off
    probe = SlowSense(1.5e-6, noise=1e-6)
    trimmed = procedure.trim(probe, settle=40e-6)
    probe.configure("read_snm", 1, 1, 0, 0)
    forces = numpy.linspace(0, 1.8, 37)
    rough = procedure.sweep(probe, "read_snm", 1, 1, 0, forces, settle=40e-6)
    kept = procedure.refine(probe, rough, [10], drop=trimmed.drop, window=0.005, steps=8, settle=5e-6)
    assert kept.outputs[10] == pytest.approx(rough.outputs[10], abs=0.3e-3)
