"""trimsweep bench: the offset at every signed trim code, one corner a run.

Code 0 is bisected; every other code takes a decision at the offset its neighbours predict and
reads how far off that was from the latch's regeneration split, through a curve of split against
distance measured at code 0. Decisions flip where the split changes sign, within the tens of
microvolts by which a decision near the trip point remembers the one before.

At the larger codes of the drawn latch at ss_cold the split at the trip point moves off zero by
more than a step, so a reading that does not settle, or a step that falls or differs from the
steps before it by more than a factor of two, is replaced by a bracket of decisions alone. The
bracket starts from the neighbours' prediction, and where the step into it is odd, the codes
below it are bracketed too."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cmp_drive import Comparator, SimulationError, environment  # noqa: E402
from cmp_measure import SplitCurve, sweep_figures  # noqa: E402

# a second decision is taken where the first put the input further than this from the trip point;
# the smallest step of the extracted array is 0.24 mV (ss_cold near code -110)
NEAR = 0.1e-3
ATTEMPTS = 4
# the bracket of decisions: walk from the neighbours' prediction in steps that start at WALK_STEP
# and double, at most WALKS of them (25.5 mV in all), until the decision flips, then halve down
# to FINE, a fifth of the smallest step
WALK_STEP = 0.1e-3
WALKS = 8
FINE = 0.05e-3
# a step off the mean of the steps before it by more than this factor is checked by a bracket
STEP_FACTOR = 2.0
# after two bracketed codes in a row, the split is read again at every RETRY-th code only
RETRY = 4
# a transient that stops short is started again at most this often for one code
RESTARTS = 2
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
            return estimate, scale, True
        comparator.track(estimate)
    return estimate, scale, False


def bracket(comparator, code, start):
    """Offset at code by decisions alone: doubling steps from start until the decision flips,
    then halvings of the last step."""
    comparator.track(start, code)
    first, _ = comparator.decide()
    # a decision high says the trip point is below the input
    direction = -1.0 if first else 1.0
    here, length = start, WALK_STEP
    for _ in range(WALKS):
        there = here + direction * length
        comparator.track(there)
        above, _ = comparator.decide()
        if above != first:
            break
        here, length = there, 2 * length
    else:
        span = WALK_STEP * (2 ** WALKS - 1)
        raise RuntimeError(f"code {code}: the decision did not flip within {span * 1e3:.1f} mV of {start * 1e3:.3f} mV")
    low, high = sorted((here, there))
    while high - low > FINE:
        middle = (low + high) / 2
        comparator.track(middle)
        above, _ = comparator.decide()
        if above:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def odd_step(step, steps):
    """True where a step falls, or, against the mean of the steps before it, differs by more
    than STEP_FACTOR either way; with no steps before it, every step is checked."""
    if step <= 0 or not steps:
        return True
    mean = sum(steps) / len(steps)
    return not mean / STEP_FACTOR <= step <= mean * STEP_FACTOR


def steps_into(offsets, sign, magnitude):
    """The step into code sign * magnitude and up to three steps before it, each counted
    upwards in offset."""
    codes = [sign * back for back in range(max(0, magnitude - 4), magnitude + 1)]
    steps = [sign * (offsets[b] - offsets[a]) for a, b in zip(codes, codes[1:])]
    return steps[-1], steps[:-1]


def measure_code(comparator, sign, magnitude, offsets, brackets, curve, scale):
    """Offset at code sign * magnitude into offsets, and the scale that the next code starts from."""
    code = sign * magnitude
    # the guess steps on by the mean of the last three steps, which varies less than one
    known = [offsets[sign * back] for back in range(max(0, magnitude - 4), magnitude)]
    step = (known[-1] - known[0]) / (len(known) - 1) if len(known) > 1 else 0.0
    prediction = known[-1] + step
    # through a stretch where the split is off, codes go straight to a bracket, and the
    # reading is tried again every RETRY codes
    run = next((back for back in range(magnitude) if sign * (magnitude - 1 - back) not in brackets), magnitude)
    if run >= 2 and run % RETRY:
        offsets[code] = bracket(comparator, code, prediction)
        brackets.append(code)
        return scale
    estimate, new_scale, settled = trip(comparator, code, prediction, curve, scale)
    # steps counted upwards in offset, so every step of a good array is positive
    steps = [sign * (b - a) for a, b in zip(known, known[1:])]
    if settled and not odd_step(sign * (estimate - known[-1]), steps):
        offsets[code] = estimate
        return new_scale
    # a reading that went astray can land far from the code, so the bracket starts from the
    # prediction, which is within a step or two of it
    offsets[code] = bracket(comparator, code, prediction)
    brackets.append(code)
    # an odd step into a bracket puts the doubt on the reading below it, so codes below are
    # bracketed in turn until the steps look like the ones before them
    below = magnitude - 1
    while below > 0 and sign * below not in brackets and odd_step(*steps_into(offsets, sign, below + 1)):
        offsets[sign * below] = bracket(comparator, sign * below, offsets[sign * below])
        brackets.append(sign * below)
        below -= 1
    return scale


def sweep(comparator, recover=None):
    """Offsets of every code and the codes bracketed. Where the transient stops short, recover
    starts it again and the code is measured again, at most RESTARTS times a code."""
    start = comparator.offset(-0.04, 0.04, 13)
    curve = split_curve(comparator, start)
    offsets = {0: start}
    brackets = []
    for sign in (1, -1):
        # the latch's response moves with the load that the code puts on p or q, so each code
        # starts from the scale that the code before it ended with
        scale = 1.0
        for magnitude in range(1, 128):
            for attempt in range(RESTARTS + 1):
                try:
                    scale = measure_code(comparator, sign, magnitude, offsets, brackets, curve, scale)
                    break
                except SimulationError:
                    if recover is None or attempt == RESTARTS:
                        raise
                    recover()
                    # a code bracketed before the stop is bracketed again from its start
                    brackets[:] = [code for code in brackets if abs(code) < magnitude or code * sign < 0]
    return offsets, brackets


def main():
    folder, vdd, temp, header = environment()
    restarts = []
    with Comparator(folder, header, vdd) as comparator:

        def recover():
            # ngspice can stop a transient on a time step too small in the latch; the circuit
            # stays loaded, so the transient starts again from the operating point
            restarts.append(comparator.decisions)
            comparator.restart(temp, vdd)

        offsets, brackets = sweep(comparator, recover)
        decisions, points = comparator.decisions, comparator.points
    with open(folder / "trimsweep.csv", "w") as table:
        table.write("code,offset_mv\n")
        for code in sorted(offsets):
            table.write(f"{code},{offsets[code] * 1e3:.5f}\n")
    for name, value in sweep_figures(offsets).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bracketed_codes = {len(brackets)}")
    print(f"restarts = {len(restarts)}")
    print(f"decisions = {decisions}")
    print(f"time_points = {points}")


if __name__ == "__main__":
    main()
