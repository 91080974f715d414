import math
from collections import namedtuple

import numpy

from . import butterfly
from .butterfly import Curve
from .cal import Cal
from .instrument import CAL_ROW, SNM_OPS
from .search import bisect, trim_search

SNM = {
    "hold_snm": butterfly.hold_snm,
    "read_snm": butterfly.read_snm,
    "write_snm": butterfly.write_snm,
}

WRITE_TIME = 200e-9
# a refined level waits until two voltmeter readings SETTLE_INTERVAL apart differ by no more
# than SETTLE_TOLERANCE, at most SETTLE_READINGS readings after the first
SETTLE_INTERVAL = 1e-6
SETTLE_TOLERANCE = 0.03e-3
SETTLE_READINGS = 40

Measurement = namedtuple("Measurement", "snm left right raw cal decisions points")
Trimmed = namedtuple("Trimmed", "code fraction calls drop")


def levels(vdd, step=0.005):
    count = math.ceil(round(vdd / step, 9)) + 1
    return numpy.linspace(0.0, vdd, count)


def fraction(answers):
    return sum(answers) / len(answers)


def trim(probe, col=0, count=32, settle=None):
    probe.configure("hold_snm", CAL_ROW, col, 0, 0)
    probe.set_force(probe.vdd / 2)
    probe.set_vref(probe.vdd / 2)
    # The comparator sees vdd/2 less the cal path drop against vref = vdd/2, so the code
    # also cancels that drop. It is read on the voltmeter here and taken off refined levels.
    drop = probe.vdd / 2 - probe.read_sense(settle)

    def at_code(code):
        probe.set_trim(code)
        return fraction(probe.decide(count))

    result = trim_search(at_code)
    probe.set_trim(result.code)
    return Trimmed(result.code, result.fraction, result.calls, drop)


def held_offset(probe, col=0, level=None, window=0.02, steps=8, count=1, settle=None):
    """Comparator level less the voltmeter reading on the cal path at level (vdd/2 unless
    given), with the code in place. At the trim's own conditions it equals the trim's drop; at
    others it also holds the comparator's drift since the trim, so refine takes it off in place
    of the drop."""
    probe.configure("hold_snm", CAL_ROW, col, 0, 0)
    probe.set_force(probe.vdd / 2 if level is None else level)
    reading = probe.read_sense(settle)
    found = comparator_level(probe, reading, window, steps, count)
    if found is None:
        raise ValueError(f"comparator level on the cal path lies outside the {window * 1e3:.3g} mV window")
    return found - reading


def comparator_level(probe, centre, window, steps, count):
    """vref at which the decisions flip, bisected within window either side of centre, or None
    where it comes out at the window's edge."""

    def above(level):
        probe.set_vref(level)
        return fraction(probe.decide(count)) > 0.5

    level = bisect(above, centre - window, centre + window, steps).value
    resolution = window * 2.0 ** -steps
    return None if abs(level - centre) >= window - 1.5 * resolution else level


def write_row(probe, row, values):
    for col, value in enumerate(values):
        probe.configure("write", row, col, 0, value)
        probe.wait(WRITE_TIME)
    probe.configure("idle", 0, 0)


def sweep(probe, op, row, col, half, forces, settle=None):
    probe.configure(op, row, col, half, 0)
    readings = []
    for force in forces:
        probe.set_force(force)
        readings.append(probe.read_sense(settle))
    return Curve(numpy.asarray(forces, dtype=float), numpy.asarray(readings))


def settled_reading(probe, settle=None, tolerance=SETTLE_TOLERANCE, interval=SETTLE_INTERVAL,
                    readings=SETTLE_READINGS):
    """Voltmeter reading once two readings interval apart differ by no more than tolerance. The
    first is taken settle after the last change, as in a sweep."""
    reading = probe.read_sense(settle)
    for _ in range(readings):
        later = probe.read_sense(interval)
        if abs(later - reading) <= tolerance:
            return later
        reading = later
    raise ValueError(
        f"the sense reading still moved by more than {tolerance * 1e3:.3g} mV in {interval * 1e6:.3g} us "
        f"after {readings} readings"
    )


def refine(probe, data, indices, drop=0.0, window=0.01, steps=7, count=8, settle=None):
    """The points at indices read again with the comparator, bisected within window of the
    settled voltmeter reading plus drop. A refined level is reached by a step from wherever the
    force was left, up to vdd after a sweep, so its reading waits until the sense pin settles."""
    # the probe must still hold the configuration that took the curve
    outputs = numpy.array(data.outputs, dtype=float)
    for index in sorted(set(indices)):
        probe.set_force(data.inputs[index])
        centre = settled_reading(probe, settle) + drop
        level = comparator_level(probe, centre, window, steps, count)
        if level is None:
            raise ValueError(
                f"comparator level at {data.inputs[index]:.4g} V force lies outside the "
                f"{window * 1e3:.3g} mV window around the voltmeter reading"
            )
        outputs[index] = level - drop
    return Curve(numpy.array(data.inputs, dtype=float), outputs)


def nearest(forces, positions, count=2):
    forces = numpy.asarray(forces, dtype=float)
    chosen = set()
    for position in positions:
        order = numpy.argsort(numpy.abs(forces - position))
        chosen.update(int(index) for index in order[:count])
    return sorted(chosen)


def corners(op, left, right):
    if op == "write_snm":
        found = [butterfly.write_square(left, right)]
    else:
        found = list(butterfly.squares(left, right).values())
    # the left curve is swept on x (its input) and the right curve on y
    return [square.left[0] for square in found], [square.right[1] for square in found]


def measure(
    probe, op, row, col, forces, refine_points=2, drop=0.0, window=0.01, steps=7, count=8,
    settle=None, record=None,
):
    """record, where given, is called with the raw and cal curves before the SNM is taken."""
    if op not in SNM_OPS:
        raise ValueError(f"{op} is not an SNM op")
    decisions, points = probe.decisions, probe.points

    raw = {half: sweep(probe, op, row, col, half, forces, settle) for half in (0, 1)}
    if refine_points:
        positions = corners(op, raw[0], raw[1])
        for half in (0, 1):
            probe.configure(op, row, col, half, 0)
            indices = nearest(forces, positions[half], refine_points)
            raw[half] = refine(probe, raw[half], indices, drop, window, steps, count, settle)

    cal = {half: sweep(probe, op, CAL_ROW, col, half, forces, settle) for half in (0, 1)}
    if record is not None:
        record(raw, cal)
    left = Cal(*cal[0]).subtract(raw[0])
    right = Cal(*cal[1]).subtract(raw[1])
    return Measurement(
        SNM[op](left, right),
        left,
        right,
        raw,
        cal,
        probe.decisions - decisions,
        probe.points - points,
    )
