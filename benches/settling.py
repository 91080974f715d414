"""settling bench: force steps through the cal path onto the sampler, with the comparator tracking.

The cal row is selected in read_snm. In the first part the meter bit is set, so the sense node
carries the voltmeter's 1 GOhm and the 100 pF of its cable through the pin TG, as for a voltmeter
reading. In the second the meter bit is cleared and the on-chip node drives the sampler alone, as
for a comparator decision. Each part has single steps and a staircase of 5 mV steps through the
levels near the ss_cold dead band. Between them the meter bit is cleared and set again at a few
steady levels. The time constant of every level and the settling after each change of the meter
bit are printed.
"""

import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import snm  # noqa: E402
from snmtester.ngspice import run_batch  # noqa: E402

COLUMN = snm.COLUMN
FIRST_STEP = 1e-6
EDGE = 10e-9
MAX_STEP = 200e-9
TOLERANCE = 0.5e-3
METER_TOLERANCE = 0.1e-3
# share of each hold, at its end, that gives the level reached
TAIL = 0.05
LEVELS = (0.3, 0.8, 1.6, 0.8, 0.3)
STAIR_FROM, STAIR_TO, STAIR_STEP = 0.55, 0.9, 0.005
# holds of the pin (meter set) and of the on-chip node (meter cleared); a cell-size TG is
# megohms near mid-supply at ss_cold, so single steps there get a longer hold
PIN_HOLD, PIN_MID_HOLD, PIN_STAIR_HOLD = 100e-6, 300e-6, 20e-6
NODE_HOLD, NODE_STAIR_HOLD = 20e-6, 5e-6
# the meter bit is cleared and set again at these levels, after the pin has settled
METER_LEVELS = (0.3, 0.7, 1.6)
METER_SETTLE, METER_HOLD = 200e-6, 10e-6


def nodes():
    """The sense node and the bottom plate, whose name is flat in an extracted comparator."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    extracted = macro.extracted_comparator(Path(netlist).read_text()) if netlist else False
    return ("xcore.snode", "xcore.xcmp.xsampler_bp" if extracted else "xcore.xcmp.xsampler.bp")


def check_series(time, value, start, stop):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be two equal one-dimensional series")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise ValueError("a sample is NaN or infinite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    return time, value


def settling_time(time, value, start, stop, tolerance=TOLERANCE, tail=TAIL):
    """Time after start at which value last lies more than tolerance from the level it reaches,
    taken as the mean over the last share tail of [start, stop)."""
    time, value = check_series(time, value, start, stop)
    window = (time >= start) & (time < stop)
    end = window & (time >= stop - tail * (stop - start))
    if end.sum() < 2:
        raise ValueError("too few samples at the end of the window")
    level = value[end].mean()
    if numpy.abs(value[end] - level).max() > tolerance:
        raise ValueError(f"still moving by more than {tolerance:.3g} V at the end of the window")
    outside = numpy.flatnonzero(window & (numpy.abs(value - level) > tolerance))
    if outside.size == 0:
        return 0.0, level
    last = outside[-1]
    return time[last + 1] - start, level


def time_constant(time, value, start, stop, floor=1e-6):
    """Time constant of the settling in [start, stop) and the movement still to come at stop.

    Where the level still moves at stop, three samples a quarter of the window apart at its end
    are taken as one exponential: tau = d / ln(m1 / m2) for the moves m1 and m2 over the two
    intervals d, and the rest to come is m2 r / (1 - r) with r = m2 / m1. Where the last move is
    under floor, the level has settled, and tau is half the time from the deviation's fall below
    1/e of its largest value to its fall below 1/e**3, with nothing to come."""
    time, value = check_series(time, value, start, stop)
    interval = (stop - start) / 4
    first, middle, last = numpy.interp([stop - 2 * interval, stop - interval, stop], time, value)
    early, late = middle - first, last - middle
    if abs(late) >= floor:
        ratio = late / early if early else math.inf
        if not 0 < ratio < 1:
            raise ValueError(f"the level does not settle like one exponential (moves {early:.3g} then {late:.3g} V)")
        return interval / math.log(1 / ratio), late * ratio / (1 - ratio)

    window = (time >= start) & (time <= stop)
    deviation = numpy.abs(value[window] - last)
    times = time[window]
    peak = int(numpy.argmax(deviation))
    if deviation[peak] < 20 * floor:
        return 0.0, 0.0
    after = deviation[peak:]
    below_one = numpy.flatnonzero(after < deviation[peak] / math.e)
    below_three = numpy.flatnonzero(after < deviation[peak] / math.e ** 3)
    if below_one.size == 0 or below_three.size == 0:
        raise ValueError("the deviation never falls to 1/e**3 of its largest value")
    return (times[peak + below_three[0]] - times[peak + below_one[0]]) / 2, 0.0


def schedule(vdd):
    """PWL points of the force and of the pin TG's line, and the windows to judge, each as
    (name, node part, start, stop, level forced)."""
    force, line, windows = [(0.0, 0.0)], [(0.0, vdd)], []
    time, present = FIRST_STEP, 0.0

    def step(level, hold, name, part):
        nonlocal time, present
        level = min(level, vdd - 0.02)
        force.extend([(time, present), (time + EDGE, level)])
        windows.append((name, part, time, time + hold, level))
        present, time = level, time + hold

    def meter(bit):
        line.extend([(time, vdd * (1 - bit)), (time + EDGE, vdd * bit)])

    stairs = round((STAIR_TO - STAIR_FROM) / STAIR_STEP)
    for index, level in enumerate(LEVELS):
        step(level, PIN_MID_HOLD if 0.5 < level < 1.1 else PIN_HOLD, f"step{index}", "pin")
    for index in range(stairs + 1):
        step(STAIR_FROM + index * STAIR_STEP, PIN_STAIR_HOLD, f"stair{index}", "pin")

    for level in METER_LEVELS:
        step(level, METER_SETTLE, f"meter_{level * 1e3:.0f}mv_settle", "pin")
        meter(0)
        windows.append((f"meter_{level * 1e3:.0f}mv_clear", "node", time, time + METER_HOLD, level))
        time += METER_HOLD
        meter(1)
        windows.append((f"meter_{level * 1e3:.0f}mv_set", "pin", time, time + METER_HOLD, level))
        time += METER_HOLD

    meter(0)
    for index, level in enumerate(LEVELS):
        step(level, NODE_HOLD, f"step{index}", "node")
    for index in range(stairs + 1):
        step(STAIR_FROM + index * STAIR_STEP, NODE_STAIR_HOLD, f"stair{index}", "node")
    force.append((time, present))
    line.append((time, 0.0))
    return force, line, windows, time


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def deck(vdd, header, names):
    force, line, _, stop = schedule(vdd)
    base = snm.deck(vdd, header, {}).split(".control")[0].splitlines()
    base = [line for line in base if not line.startswith("vl_") and not line.startswith("vforce ")]
    lines = base + [f"vforce fsrc 0 pwl({pwl(force)})"]
    sources = macro.line_sources(macro.target_lines("read_snm", macro.CAL_ROW, COLUMN, 0, snm.METER), vdd)
    lines += [source for source in sources if not source.startswith("vl_spin ")]
    lines += [f"vl_spin l_spin 0 pwl({pwl(line)})"]
    # three nodes kept, so that a run of milliseconds stays small in memory
    lines += [".save v(sense) " + " ".join(f"v({node})" for node in names)]
    lines += [".control", "set wr_singlescale", f"tran 1n {stop:.9g} 0 {MAX_STEP:g}",
              "wrdata settling.txt v(sense) " + " ".join(f"v({node})" for node in names),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def report(time, columns, windows):
    """The figures of every window: the pin's windows are judged on the sense pin, the node's on
    the on-chip sense node; the bottom plate follows the node."""
    for name, part, start, stop, level in windows:
        value = columns["pin" if part == "pin" else "node"]
        prefix = f"{part}_{name}"
        if "_clear" in name or "_set" in name:
            try:
                settle, _ = settling_time(time, value, start, stop, METER_TOLERANCE)
            except ValueError as error:
                if "still moving" not in str(error):
                    raise
                print(f"{prefix}_settled = 0")
                continue
            jump = numpy.interp(start + EDGE, time, value) - numpy.interp(stop, time, value)
            print(f"{prefix}_kick_mv = {jump * 1e3:.3f}")
            print(f"{prefix}_settle_ns = {settle * 1e9:.1f}")
            continue
        tau, rest = time_constant(time, value, start, stop)
        last = numpy.interp(stop, time, value)
        print(f"{prefix}_force_v = {level:.4f}")
        print(f"{prefix}_level_v = {last:.5f}")
        print(f"{prefix}_tau_us = {tau * 1e6:.3f}")
        print(f"{prefix}_to_come_mv = {rest * 1e3:.4f}")


def main():
    folder, vdd, header = macro.conditions()
    macro.require_tied_cell_supply(vdd, "settling")
    names = nodes()
    run_batch(deck(vdd, header, names), folder, "settling")
    data = numpy.loadtxt(folder / "settling.txt", ndmin=2)
    if data.shape[1] != 2 + len(names) or data.shape[0] < 100:
        raise RuntimeError(f"settling.txt: expected {2 + len(names)} columns of a transient, found {data.shape}")
    time = data[:, 0]
    _, _, windows, _ = schedule(vdd)
    report(time, {"pin": data[:, 1], "node": data[:, 2]}, windows)
    print(f"time_points = {len(time)}")


if __name__ == "__main__":
    main()
