from collections import namedtuple

import numpy as np

from . import MeasureError

Line = namedtuple("Line", "slope intercept")


def line_fit(x, y):
    """Least-squares straight line through the points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y):
        raise MeasureError(f"fit: {len(x)} inputs against {len(y)} outputs")
    if len(x) < 2:
        raise MeasureError(f"fit: {len(x)} points, need at least 2")
    spread = x - x.mean()
    if not np.any(spread):
        raise MeasureError("fit: every point has the same input")
    slope = np.sum(spread * (y - y.mean())) / np.sum(spread * spread)
    return Line(float(slope), float(y.mean() - slope * x.mean()))


def residuals(x, y, line):
    return np.asarray(y, dtype=float) - (line.slope * np.asarray(x, dtype=float) + line.intercept)


def worst_residual(x, y, line):
    """The residual of largest magnitude, with its sign."""
    deviation = residuals(x, y, line)
    return float(deviation[np.argmax(np.abs(deviation))])


def fit_error_pct(x, y, full_scale_input):
    """Best-fit line and the largest deviation from it in % of gain times full-scale input."""
    line = line_fit(x, y)
    scale = abs(line.slope) * full_scale_input
    if scale == 0:
        raise MeasureError("fit: zero gain, so the deviation has no full scale")
    return line, abs(worst_residual(x, y, line)) / scale * 100


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("rms: no values")
    return float(np.sqrt(np.mean(values * values)))
