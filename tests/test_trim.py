import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402


class Comparator:
    """Trips where the input equals its offset, plus 0.72 mV a trim code; bisects like cmp_drive."""

    def __init__(self, offset):
        self.base = offset
        self.code = 0
        self.windows = []

    def track(self, difference=None, code=None):
        if code is not None:
            self.code = code

    def offset(self, low, high, steps):
        self.windows.append((low, high, steps))
        trip = self.base + 0.00072 * self.code
        for _ in range(steps):
            middle = (low + high) / 2
            if middle > trip:
                high = middle
            else:
                low = middle
        return (low + high) / 2


def test_offset_inside_window_takes_one_bisection():
    comparator = Comparator(-0.0011)
    assert trim.offset_at(comparator, 0, *trim.TRIMMED) == pytest.approx(-0.0011, abs=2 * 0.0025 * 2.0 ** -7)
    assert len(comparator.windows) == 1


@pytest.mark.parametrize("offset", [0.004, -0.004, 0.0312])
def test_offset_past_window_is_measured_over_the_whole_range(offset):
    comparator = Comparator(offset)
    found = trim.offset_at(comparator, 0, *trim.TRIMMED)
    assert found == pytest.approx(offset, abs=2 * trim.WHOLE[0] * 2.0 ** -trim.WHOLE[1])
    assert comparator.windows[-1] == (-trim.WHOLE[0], trim.WHOLE[0], trim.WHOLE[1])


def test_code_moves_the_offset():
    comparator = Comparator(0.0005)
    assert trim.offset_at(comparator, -2, *trim.HELD) == pytest.approx(0.0005 - 0.00144, abs=1e-4)


def test_search_decision_is_high_or_low():
    class Deciding(Comparator):
        def decide(self):
            return 0.00072 * self.code + self.base < 0

    comparator = Deciding(0.0009)
    assert trim.search_decision(comparator, -2) == 1.0
    assert trim.search_decision(comparator, 0) == 0.0
    assert comparator.code == 0
