"""trimsweep bench: the offset at every signed trim code, one corner a run.

Code 0 is bisected. Every other code is bracketed by decisions alone, starting from the offset
that the codes below it predict: the input walks away from the prediction in doubling steps until
the decision flips, and the last step is halved down to FINE. The latch's regeneration split is
not used, because its zero moves off the trip point as the code loads p or q."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cmp_drive import Comparator, SimulationError, environment  # noqa: E402
from cmp_measure import sweep_figures  # noqa: E402

# the walk from the prediction starts at FINE and doubles at most WALKS times (12.75 mV in all)
# before the bracket gives up
WALK_STEP = 0.05e-3
WALKS = 8
# a fifth of the smallest step of the extracted array (0.24 mV, ss_cold near code -110)
FINE = 0.05e-3
# a transient that stops short is started again at most this often for one code
RESTARTS = 2


def bracket(comparator, code, start):
    """Offset at code by decisions alone: doubling steps from start until the decision flips,
    then halvings of the last step."""
    comparator.track(start, code)
    first = comparator.decide()
    # a decision high says the trip point is below the input
    direction = -1.0 if first else 1.0
    here, length = start, WALK_STEP
    for _ in range(WALKS):
        there = here + direction * length
        comparator.track(there)
        if comparator.decide() != first:
            break
        here, length = there, 2 * length
    else:
        span = WALK_STEP * (2 ** WALKS - 1)
        raise RuntimeError(f"code {code}: the decision did not flip within {span * 1e3:.2f} mV of {start * 1e3:.3f} mV")
    low, high = sorted((here, there))
    while high - low > FINE * (1 + 1e-9):
        middle = (low + high) / 2
        comparator.track(middle)
        if comparator.decide():
            high = middle
        else:
            low = middle
    return (low + high) / 2


def prediction(offsets, sign, magnitude):
    """Offset of code sign * magnitude from the codes below it: the last offset plus the mean
    of up to three steps before it."""
    known = [offsets[sign * back] for back in range(max(0, magnitude - 4), magnitude)]
    step = (known[-1] - known[0]) / (len(known) - 1) if len(known) > 1 else 0.0
    return known[-1] + step


def sweep(comparator, recover=None):
    """Offsets of every code. Where the transient stops short, recover starts it again and the
    code is measured again, at most RESTARTS times a code."""
    offsets = {0: comparator.offset(-0.04, 0.04, 13)}
    for sign in (1, -1):
        for magnitude in range(1, 128):
            code = sign * magnitude
            for attempt in range(RESTARTS + 1):
                try:
                    offsets[code] = bracket(comparator, code, prediction(offsets, sign, magnitude))
                    break
                except SimulationError:
                    if recover is None or attempt == RESTARTS:
                        raise
                    recover()
    return offsets


def main():
    folder, vdd, temp, header = environment()
    restarts = []
    with Comparator(folder, header, vdd) as comparator:

        def recover():
            # ngspice can stop a transient on a time step too small in the latch; the circuit
            # stays loaded, so the transient starts again from the operating point
            restarts.append(comparator.decisions)
            comparator.restart(temp, vdd)

        offsets = sweep(comparator, recover)
        decisions, points = comparator.decisions, comparator.points
    with open(folder / "trimsweep.csv", "w") as table:
        table.write("code,offset_mv\n")
        for code in sorted(offsets):
            table.write(f"{code},{offsets[code] * 1e3:.5f}\n")
    for name, value in sweep_figures(offsets).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"restarts = {len(restarts)}")
    print(f"decisions = {decisions}")
    print(f"time_points = {points}")


if __name__ == "__main__":
    main()
