import numpy as np
import pytest

from tameas import MeasureError
from tameas.fit import Line, fit_error_pct, line_fit, residuals, rms, worst_residual

X = np.arange(-5, 6) * 1.0


def test_line_through_exact_points():
    line = line_fit(X, 97.5 * X - 12.0)
    assert line.slope == pytest.approx(97.5)
    assert line.intercept == pytest.approx(-12.0)


def test_cubic_bow_has_a_known_deviation():
    # y = g*x + c*x^3 over -5..5: slope g + c*1958/110, worst residual 36*c at +-5
    g, c = 100.0, 0.05
    line, error = fit_error_pct(X, g * X + c * X**3, 5.0)
    slope = g + c * 1958 / 110
    assert line.slope == pytest.approx(slope)
    assert line.intercept == pytest.approx(0, abs=1e-12)
    assert error == pytest.approx(36 * c / (slope * 5) * 100)


def test_full_scale_sets_the_percentage():
    y = 100 * X + 0.05 * X**3
    _, at_five = fit_error_pct(X, y, 5.0)
    _, at_ten = fit_error_pct(X, y, 10.0)
    assert at_five == pytest.approx(2 * at_ten)


@pytest.mark.parametrize("where", [1, 8])
@pytest.mark.parametrize("bump", [+2.0, -2.0])
def test_worst_residual_keeps_its_sign_wherever_it_is(where, bump):
    y = 50 * X
    y[where] += bump
    y[3] += bump / 4
    line = line_fit(X, y)
    worst = worst_residual(X, y, line)
    assert np.sign(worst) == np.sign(bump)
    assert abs(worst) == pytest.approx(np.max(np.abs(residuals(X, y, line))))
    assert abs(worst) > abs(bump) / 2


def test_negative_gain_still_gives_a_positive_error():
    _, error = fit_error_pct(X, -100 * X + 0.05 * X**3, 5.0)
    assert error > 0


def test_residuals_of_a_given_line():
    assert list(residuals([0, 1, 2], [1, 3, 6], Line(2.0, 1.0))) == [0, 0, 1]


@pytest.mark.parametrize("x, y, message", [
    ([1.0], [2.0], "1 points"),
    ([], [], "0 points"),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0], "same input"),
    ([1.0, 2.0], [1.0], "2 inputs against 1"),
])
def test_degenerate_fits_fail(x, y, message):
    with pytest.raises(MeasureError, match=message):
        line_fit(x, y)


def test_flat_response_has_no_full_scale():
    with pytest.raises(MeasureError, match="zero gain"):
        fit_error_pct(X, np.zeros_like(X), 5.0)


def test_rms():
    assert rms([3.0, -4.0, 3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    with pytest.raises(MeasureError):
        rms([])
