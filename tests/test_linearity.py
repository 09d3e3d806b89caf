"""Least-squares line and INL"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import linearity  # noqa: E402


# worst deviation in both orders
def deviations(case):
    # orthogonal to 1 and x, so the fitted line stays 10 x + 100
    bumps = np.zeros(9)
    bumps[[1, 2, 7]] = [5, -6, 1]
    if case in ("reversed", "negated_reversed"):
        bumps = bumps[::-1]
    if case in ("negated", "negated_reversed"):
        bumps = -bumps
    return bumps


@pytest.mark.parametrize("case", ["plain", "reversed", "negated", "negated_reversed"])
def test_inl_picks_largest_deviation(case):
    x = np.arange(1, 10, dtype=float)
    y = 10 * x + 100 + deviations(case)
    assert y[-1] == 190
    assert linearity.inl_pct(x, y) == pytest.approx(100 * 6 / 190)


# least squares by hand
def test_line_fit_three_points():
    x = [0.0, 1.0, 2.0]
    y = [1.0, 3.0, 4.0]
    n = 3
    sum_x = 0 + 1 + 2
    sum_y = 1 + 3 + 4
    sum_xx = 0 + 1 + 4
    sum_xy = 0 * 1 + 1 * 3 + 2 * 4
    slope = (n * sum_xy - sum_x * sum_y) / (n * sum_xx - sum_x**2)
    intercept = (sum_y - slope * sum_x) / n
    assert slope == 1.5
    assert intercept == pytest.approx(7 / 6)
    fitted = linearity.line_fit(x, y)
    assert fitted[0] == pytest.approx(slope)
    assert fitted[1] == pytest.approx(intercept)


def test_inl_last_value_not_positive():
    with pytest.raises(ValueError, match="not positive"):
        linearity.inl_pct([1.0, 2.0, 3.0], [3.0, 2.0, 0.0])


# pairs of numbers as wrdata writes them
def test_read_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(" 5.00000000e+00  2.00933300e+01 \n-5.0e+00  -1.2e-02 \n")
    assert linearity.read_pairs(str(path)) == [(5.0, 20.09333), (-5.0, -0.012)]


@pytest.mark.parametrize("text, message", [("5 20 1\n", "not two decimal numbers"), ("5 nan\n", "not two decimal numbers"),
                                           (b"\xff\xfe5\n", "not a text file")])
def test_read_pairs_garbled(tmp_path, text, message):
    path = tmp_path / "pairs.txt"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        linearity.read_pairs(str(path))


def test_read_pairs_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        linearity.read_pairs(str(tmp_path / "absent.txt"))
