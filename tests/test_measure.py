import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_fine_levels_of_two_close_corners_share_one_grid(vdd):
    # two corners 0.4 mV apart, as the hold curves at fs_hot gave
    levels = measure.fine_levels(vdd, [0.6987, 0.6991, 1.3])
    assert numpy.diff(levels).min() >= measure.FINE_STEP - 1e-9
    near = levels[numpy.abs(levels - 0.699) <= measure.FINE_SPAN - measure.FINE_STEP]
    assert near == pytest.approx(numpy.arange(0.675, 0.7201, 0.005))
    assert levels[0] == 0 and levels[-1] == pytest.approx(vdd)


def test_fine_levels_keep_the_coarse_grid_elsewhere():
    levels = measure.fine_levels(1.8, [0.5])
    coarse = numpy.linspace(0, 1.8, 73)
    far = coarse[numpy.abs(coarse - 0.5) > measure.FINE_SPAN + measure.FINE_STEP]
    assert numpy.isin(numpy.round(far, 6), levels).all()
    assert numpy.count_nonzero(numpy.abs(levels - 0.5) <= measure.FINE_SPAN + 1e-9) == 13


def test_fine_levels_stay_inside_the_supply():
    levels = measure.fine_levels(1.62, [0.01, 1.61])
    assert levels.min() == 0 and levels.max() == pytest.approx(1.62)
