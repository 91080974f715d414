"""settling bench: force steps through the cal path onto the sampler, with the comparator tracking.

The cal row is selected in read_snm with the pin TG on, so the sense node carries the 20 pF and
10 GOhm of the voltmeter and its cable, as when the tester refines a point with the comparator.
Each level is held long enough to settle, and the time to come within the tolerance of the level
that it reaches is printed for the sense node and the sampler's bottom plate.
"""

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
HOLD = 20e-6
# a cell-size TG is megohms near mid-supply at ss_cold, so levels there get a longer hold
MID_HOLD = 100e-6
EDGE = 10e-9
MAX_STEP = 100e-9
TOLERANCE = 0.5e-3
# share of each hold, at its end, that gives the level reached
TAIL = 0.05
LEVELS = (0.3, 0.8, 1.6, 0.8, 0.3)


def nodes():
    """The sense node and the bottom plate, whose name is flat in an extracted comparator."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    defined = macro.defined_subcircuits(Path(netlist).read_text()) if netlist else set()
    extracted = "comparator" in defined and "cmp_sampler" not in defined
    return ("xcore.snode", "xcore.xcmp.xsampler_bp" if extracted else "xcore.xcmp.xsampler.bp")


def settling_time(time, value, start, stop, tolerance=TOLERANCE, tail=TAIL):
    """Time after start at which value last lies more than tolerance from the level it reaches,
    taken as the mean over the last share tail of [start, stop)."""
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


def steps(vdd):
    """PWL points of the force source and the start of each level."""
    points, starts, time, present = [(0.0, 0.0)], [], FIRST_STEP, 0.0
    for level in LEVELS:
        level = min(level, vdd - 0.02)
        points += [(time, present), (time + EDGE, level)]
        starts.append(time)
        present, time = level, time + (MID_HOLD if 0.5 < level < 1.1 else HOLD)
    return points, starts, time


def deck(vdd, header, names):
    points, _, stop = steps(vdd)
    base = snm.deck(vdd, header, {}).split(".control")[0].splitlines()
    base = [line for line in base if not line.startswith("vl_") and not line.startswith("vforce ")]
    pwl = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    lines = base + [f"vforce fsrc 0 pwl({pwl})"]
    lines += macro.line_sources(macro.target_lines("read_snm", macro.CAL_ROW, COLUMN, 0, snm.METER), vdd)
    lines += [".control", "set wr_singlescale", f"tran 1n {stop:.9g} 0 {MAX_STEP:g}",
              "wrdata settling.txt " + " ".join(f"v({node})" for node in names),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder, vdd, header = macro.conditions()
    names = nodes()
    run_batch(deck(vdd, header, names), folder, "settling")
    data = numpy.loadtxt(folder / "settling.txt", ndmin=2)
    if data.shape[1] != 1 + len(names) or data.shape[0] < 100:
        raise RuntimeError(f"settling.txt: expected {1 + len(names)} columns of a transient, found {data.shape}")
    time = data[:, 0]
    _, starts, stop = steps(vdd)
    ends = starts[1:] + [stop]
    for step, (start, end) in enumerate(zip(starts, ends)):
        forced = min(LEVELS[step], vdd - 0.02)
        for column, name in enumerate(("sense", "bottom_plate"), 1):
            last = data[numpy.searchsorted(time, end) - 1, column]
            print(f"step{step}_{name}_end_error_mv = {abs(last - forced) * 1e3:.3f}")
            try:
                settle, level = settling_time(time, data[:, column], start, end)
            except ValueError as error:
                if "still moving" not in str(error):
                    raise
                print(f"step{step}_{name}_settled = 0")
                continue
            print(f"step{step}_{name}_settled = 1")
            print(f"step{step}_{name}_level_v = {level:.4f}")
            print(f"step{step}_{name}_settle_ns = {settle * 1e9:.1f}")
    print(f"time_points = {len(time)}")


if __name__ == "__main__":
    main()
