"""trim bench: the comparator's trim code found at 27 C and 1.8 V by the tester's search, then the
offset with that code at the run's own supply and temperature, one mismatch sample a run.

The search and the measurement share one ngspice session: the circuit is loaded once, so its
mismatch draw stays, and the transient is started again at the run's temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cmp_drive import ROOT, Comparator, environment  # noqa: E402

sys.path.insert(0, str(ROOT))

from snmtester.search import OutOfRange, trim_search  # noqa: E402

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8

# bisection windows and steps of each offset, 40 uV a step (160 uV for the offset before trim,
# which has no limit); a result at the edge of its window is measured again over the whole range
TRIMMED = (0.0025, 7)
HELD = (0.005, 8)
UNTRIMMED = (0.02, 8)
WHOLE = (0.04, 14)


def search_decision(comparator, code):
    """One decision with inp and inn both at vdd/2 and the code in place a whole track phase
    before it. The transient holds no noise, so more decisions at a code repeat the first."""
    comparator.track(0.0, code)
    high = comparator.decide()
    return float(high)


def offset_at(comparator, code, window, steps):
    comparator.track(0.0, code)
    offset = comparator.offset(-window, window, steps)
    if abs(offset) < window - 2 * window * 2.0 ** -steps:
        return offset
    comparator.track(0.0)
    return comparator.offset(-WHOLE[0], WHOLE[0], WHOLE[1])


def main():
    folder, vdd, temp, header = environment()
    with Comparator(folder, header, SEARCH_VDD) as comparator:
        if temp != SEARCH_TEMP:
            comparator.restart(SEARCH_TEMP, SEARCH_VDD)
        try:
            code = trim_search(lambda code: search_decision(comparator, code)).code
        except OutOfRange as error:
            # the offset lies past the trim range: the nearer end is held and measured like any code
            code = error.code
        figures = {"trim_code": code}
        if (temp, vdd) == (SEARCH_TEMP, SEARCH_VDD):
            trimmed = offset_at(comparator, code, *TRIMMED)
            figures["offset_trimmed_mv"] = figures["offset_held_mv"] = abs(trimmed) * 1e3
            figures["offset_untrimmed_mv"] = abs(offset_at(comparator, 0, *UNTRIMMED)) * 1e3
        else:
            # the rows of the trimmed and untrimmed offsets are judged at 27 C and 1.8 V only
            comparator.restart(temp, vdd)
            figures["offset_held_mv"] = abs(offset_at(comparator, code, *HELD)) * 1e3
        decisions, points = comparator.decisions, comparator.points
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"decisions = {decisions}")
    print(f"time_points = {points}")


if __name__ == "__main__":
    main()
