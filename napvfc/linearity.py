"""Transfer linearity"""

import numpy as np

from napvfc.errors import MeasurementError


def best_fit_line(x, y):
    """Least-squares line y = slope * x + intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size:
        raise ValueError(f"{x.size} inputs against {y.size} outputs")
    if x.size < 3:
        raise MeasurementError(f"{x.size} transfer points, at least 3 needed")

    if np.ptp(x) == 0:
        raise MeasurementError("every transfer point has the same input")
    x_mean, y_mean = x.mean(), y.mean()
    slope = np.sum((x - x_mean) * (y - y_mean)) / np.sum((x - x_mean) ** 2)
    return float(slope), float(y_mean - slope * x_mean)


def residuals(x, y, slope, intercept):
    """Distance of each point above the line."""
    return np.asarray(y, dtype=float) - (slope * np.asarray(x, dtype=float) + intercept)


def linearity_error(x, y):
    """Largest distance from the best-fit line, in % of the largest output."""
    slope, intercept = best_fit_line(x, y)
    full_scale = float(np.max(y))
    if full_scale <= 0:
        raise MeasurementError(f"full scale {full_scale:.6g} is not positive")
    return float(np.max(np.abs(residuals(x, y, slope, intercept)))) / full_scale * 100


def end_ratio(x, y):
    """Output at the largest input over output at the smallest input."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    return float(y[np.argmax(x)] / y[np.argmin(x)])
