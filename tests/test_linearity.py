"""Linearity fit tests"""

import numpy as np
import pytest

from napvfc.errors import MeasurementError
from napvfc.linearity import best_fit_line, end_ratio, linearity_error, residuals

VIN = np.linspace(0.1, 0.8, 8)


def reference_error(x, y):
    fit = np.polyval(np.polyfit(x, y, 1), x)
    return np.max(np.abs(y - fit)) / np.max(y) * 100


@pytest.mark.parametrize("slope, intercept", [(482e3, 1.5e3), (-300e3, 400e3)])
def test_line_is_recovered(slope, intercept):
    found = best_fit_line(VIN, slope * VIN + intercept)
    assert found == pytest.approx((slope, intercept), rel=1e-12)
    assert linearity_error(VIN, slope * VIN + intercept) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bend", [-9e3, 9e3])
def test_quadratic_bend(bend):
    f = 482e3 * VIN + 1.5e3 + bend * (VIN - 0.45) ** 2
    expected = reference_error(VIN, f)
    assert expected > 0.1
    assert linearity_error(VIN, f) == pytest.approx(expected, rel=1e-9)

    # Check the residuals keep the sign of the bend at the ends and oppose it in the middle
    slope, intercept = best_fit_line(VIN, f)
    deviation = residuals(VIN, f, slope, intercept)
    assert np.sign(deviation[[0, -1]]).tolist() == [np.sign(bend)] * 2
    assert np.sign(deviation[[3, 4]]).tolist() == [-np.sign(bend)] * 2


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_point_first_or_last(worst):
    f = 480e3 * VIN + 2e3
    f[worst] += 3e3
    f[3] -= 1e3
    expected = reference_error(VIN, f)
    assert linearity_error(VIN, f) == pytest.approx(expected, rel=1e-9)
    assert linearity_error(VIN[::-1], f[::-1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slope", [480e3, -480e3])
def test_full_scale_is_largest_output(slope):
    # Put the largest output first for a falling line and last for a rising one
    f = slope * VIN + 500e3 + 4e3 * (VIN - 0.45) ** 2
    expected = reference_error(VIN, f)
    assert linearity_error(VIN, f) == pytest.approx(expected, rel=1e-9)


def test_end_ratio_follows_inputs_not_order():
    vin = np.array([0.4, 0.8, 0.1, 0.6])
    f = np.array([200.0, 390.0, 50.0, 300.0])
    assert end_ratio(vin, f) == pytest.approx(390.0 / 50.0)
    assert end_ratio(vin, f[::-1]) == pytest.approx(50.0 / 390.0)


def test_too_few_points_fail():
    with pytest.raises(MeasurementError, match="at least 3"):
        linearity_error([0.1, 0.8], [50.0, 390.0])


def test_equal_inputs_fail():
    with pytest.raises(MeasurementError, match="same input"):
        linearity_error([0.4, 0.4, 0.4], [1.0, 2.0, 3.0])
