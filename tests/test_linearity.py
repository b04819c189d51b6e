import numpy as np
import pytest

import rawwrite  # noqa: F401  (puts the repository root on the path)
from colamp.cds import Read
from colamp.linearity import FitError, endpoint_deviation, inl_figures, least_squares_slope

CHARGES = [0.0, 8e-15, 17e-15, 29e-15, 38e-15, 50e-15]
GAIN = 2 / 100e-15
OFFSET = 4e-3


def reads(deviations_mv, order=1, range_code=1):
    rows = [(q, OFFSET + GAIN * q + d * 1e-3) for q, d in zip(CHARGES, deviations_mv)][::order]
    return [Read(index, index * 24e-6, range_code, q, True, 100e-15, volts)
            for index, (q, volts) in enumerate(rows)]


CASES = {
    "positive worst": ([0, 1.1, 2.4, -0.9, 0.5, 0], 0.24),
    "negative worst": ([0, -1.1, -2.4, 0.9, 1.7, 0], 0.24),
    "worst last inner point": ([0, 0.3, -0.8, 1.0, -2.9, 0], 0.29),
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("case", sorted(CASES))
def test_known_bow(case, order):
    deviations, expected = CASES[case]
    figures = dict(inl_figures(reads(deviations, order), 1.0))
    assert figures["inl_pct"] == pytest.approx(expected, abs=1e-9)
    assert figures["inl_points"] == 6


def test_end_points_set_the_line():
    # end points moved by the same bow: the line through them shifts and the INL follows
    deviations = [0.6, 1.1, 2.4, -0.9, 0.5, 0.6]
    figures = dict(inl_figures(reads(deviations), 1.0))
    assert figures["inl_pct"] == pytest.approx(0.18, abs=1e-9)


def test_full_scale_scales_inl():
    figures = dict(inl_figures(reads(CASES["positive worst"][0]), 0.5))
    assert figures["inl_pct"] == pytest.approx(0.48, abs=1e-9)


def test_shuffled_points():
    rows = reads(CASES["negative worst"][0])
    shuffled = [rows[index] for index in (3, 0, 5, 1, 4, 2)]
    assert dict(inl_figures(shuffled, 1.0))["inl_pct"] == pytest.approx(0.24, abs=1e-9)


def test_inl_refusals():
    with pytest.raises(FitError, match="low range"):
        inl_figures(reads([0] * 6, range_code=0), 1.0)
    with pytest.raises(FitError, match="three"):
        inl_figures(reads([0] * 6)[:2], 1.0)
    falling = reads([0] * 6)
    for read in falling:
        read.cds_v = -read.cds_v
    with pytest.raises(FitError, match="wrong sign"):
        inl_figures(falling, 1.0)


def test_fits():
    x = np.array([3.0, 1.0, 2.0, 5.0])
    assert least_squares_slope(x, 2.5 * x + 1) == pytest.approx(2.5)
    deviation, slope = endpoint_deviation(x, x ** 2)
    assert slope == pytest.approx(6.0)
    assert deviation.tolist() == pytest.approx([-4.0, 0.0, -3.0, 0.0])
    with pytest.raises(FitError):
        least_squares_slope([1.0, 1.0], [0.0, 1.0])
