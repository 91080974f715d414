"""trimsweep bench: the offset at every signed trim code, one corner a run.

Code 0 is bisected; every other code takes a decision at the offset its neighbours predict and
reads how far off that was from the latch's regeneration split, through a curve of split against
distance measured at code 0. Decisions flip where the split changes sign, within the tens of
microvolts by which a decision near the trip point remembers the one before."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cmp_drive import Comparator, environment  # noqa: E402
from cmp_measure import SplitCurve, sweep_figures  # noqa: E402

# a second decision is taken where the first put the input further than this from the trip point;
# a reading through a curve whose scale is off by up to 3 then misses by under 0.16 mV, below the
# smallest step of the extracted array (0.24 mV at ss_cold near code -110)
NEAR = 0.08e-3
ATTEMPTS = 8
# distances of the split curve, taken at code 0 either side of its bisected offset
CURVE = (0.02e-3, 0.05e-3, 0.1e-3, 0.2e-3, 0.4e-3, 0.8e-3, 1.6e-3)


def split_curve(comparator, offset):
    # one sweep upwards, so each point follows a decision close to its own
    distances = sorted(sign * distance for distance in CURVE for sign in (-1, 1))
    splits = []
    for distance in distances:
        comparator.track(offset + distance)
        _, split = comparator.decide(split=True)
        splits.append(split)
    return SplitCurve(distances, splits)


def trip(comparator, code, guess, curve, scale=1.0):
    """Offset at code and the curve's scale there: a decision at the guess, its split read back
    through the curve with the scale of the code before, and where the guess was far, secant
    steps on those readings, which also correct the scale."""
    comparator.track(guess, code)
    readings = []
    for _ in range(ATTEMPTS):
        _, split = comparator.decide(split=True)
        readings.append((comparator.input, curve.distance(split)))
        if len(readings) > 1:
            (x0, u0), (x1, u1) = readings[-2:]
            if x1 != x0 and (u1 - u0) / (x1 - x0) > 0:
                # the curve's scale is corrected, within reason, by the readings at this code
                scale = min(3.0, max(1 / 3, (u1 - u0) / (x1 - x0)))
        distance = readings[-1][1] / scale
        estimate = comparator.input - distance
        if abs(distance) < NEAR:
            return estimate, scale
        comparator.track(estimate)
    raise RuntimeError(f"code {code}: still {distance * 1e3:.3f} mV from the trip point after {ATTEMPTS} decisions")


def sweep(comparator):
    start = comparator.offset(-0.04, 0.04, 13)
    curve = split_curve(comparator, start)
    offsets = {0: start}
    for sign in (1, -1):
        # the latch's response moves with the load that the code puts on p or q, so each code
        # starts from the scale that the code before it ended with
        scale = 1.0
        for magnitude in range(1, 128):
            code = sign * magnitude
            # the guess steps on by the mean of the last three steps, which varies less than one
            known = [offsets[sign * back] for back in range(max(0, magnitude - 4), magnitude)]
            step = (known[-1] - known[0]) / (len(known) - 1) if len(known) > 1 else 0.0
            offsets[code], scale = trip(comparator, code, known[-1] + step, curve, scale)
    return offsets


def main():
    folder, vdd, _, header = environment()
    with Comparator(folder, header, vdd) as comparator:
        offsets = sweep(comparator)
        decisions, points = comparator.decisions, comparator.points
    with open(folder / "trimsweep.csv", "w") as table:
        table.write("code,offset_mv\n")
        for code in sorted(offsets):
            table.write(f"{code},{offsets[code] * 1e3:.5f}\n")
    for name, value in sweep_figures(offsets).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"decisions = {decisions}")
    print(f"time_points = {points}")


if __name__ == "__main__":
    main()
