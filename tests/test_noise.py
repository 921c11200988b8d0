import math

import numpy as np
import pytest

from tameas import MeasureError
from tameas.noise import Contribution, band_noise, edge_at, total_jitter


def test_flat_density_integrates_to_its_bandwidth():
    frequency = np.logspace(6, 10, 81)
    density = np.full_like(frequency, 2e-9)
    assert band_noise(frequency, density, 1e8, 1e9) == pytest.approx(2e-9 * math.sqrt(9e8), rel=1e-9)


def test_single_pole_density_gives_the_pole_bandwidth():
    frequency = np.logspace(3, 13, 2001)
    pole = 1e8
    density = 1e-8 / np.sqrt(1 + (frequency / pole) ** 2)
    # whole band of a single pole: density^2 * pole * pi / 2
    expected = 1e-8 * math.sqrt(pole * math.pi / 2)
    assert band_noise(frequency, density, 1e3, 1e13) == pytest.approx(expected, rel=2e-3)


def test_band_outside_the_analysis_fails():
    frequency = np.logspace(6, 10, 41)
    density = np.ones_like(frequency)
    with pytest.raises(MeasureError, match="outside the analysis"):
        band_noise(frequency, density, 1e5, 1e9)
    with pytest.raises(MeasureError, match="is empty"):
        band_noise(frequency, density, 1e9, 1e8)


def ramp(start, duration, vdd=1.8, rising=True, stop=10e-9):
    time = np.linspace(0, stop, 10001)
    level = np.clip((time - start) / duration, 0, 1) * vdd
    return time, level if rising else vdd - level


def test_edge_slew_and_transition_of_a_ramp():
    time, rising = ramp(2e-9, 100e-12)
    edge = edge_at(time, rising, 1.8, True, 0.0)
    assert edge.slew == pytest.approx(1.8 / 100e-12, rel=1e-6)
    assert edge.transition == pytest.approx(80e-12, rel=1e-3)

    time, falling = ramp(2e-9, 200e-12, rising=False)
    edge = edge_at(time, falling, 1.8, False, 0.0)
    assert edge.slew == pytest.approx(1.8 / 200e-12, rel=1e-6)
    assert edge.transition == pytest.approx(160e-12, rel=1e-3)


def test_edge_in_the_wrong_direction_fails():
    time, rising = ramp(2e-9, 100e-12)
    with pytest.raises(MeasureError, match="no falling edge"):
        edge_at(time, rising, 1.8, False, 0.0)
    with pytest.raises(MeasureError, match="no rising edge"):
        edge_at(time, rising, 1.8, True, 5e-9)


def test_contribution_refers_to_the_input_and_adds_in_quadrature():
    first = Contribution("first", rms_volts=1e-3, slew=1e10, gain_ahead=1.0)
    later = Contribution("later", rms_volts=2e-3, slew=1e10, gain_ahead=10.0, copies=1)
    assert first.jitter_in == pytest.approx(math.sqrt(2) * 1e-13)
    assert later.jitter_in == pytest.approx(2e-14)
    both = math.sqrt(2e-26 + 4e-28)
    assert total_jitter([first, later]) == pytest.approx(both)
    assert total_jitter([later, first]) == pytest.approx(both)


def test_contribution_needs_a_positive_slew_and_gain():
    with pytest.raises(MeasureError, match="must be positive"):
        Contribution("dead", 1e-3, 0.0, 1.0).jitter_in
    with pytest.raises(MeasureError, match="must be positive"):
        Contribution("inverted", 1e-3, 1e10, -3.0).jitter_in
