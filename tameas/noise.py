"""Added-jitter estimate from .noise spectra at threshold bias and transient slews.

ngspice has no periodic noise analysis, so each timing node is biased at its crossing
point in a static copy, its output noise density is integrated over the band that one
edge sees, and the rms voltage is divided by the slew of that node's edge in a transient.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .edges import crossings


def band_noise(frequency, density, low, high, origin="spectrum"):
    """rms volts of a density in V/sqrt(Hz) between two frequencies, trapezoidal in V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not 0 < low < high:
        raise MeasureError(f"{origin}: band {low:.4g} to {high:.4g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{origin}: band {low:.4g} to {high:.4g} Hz lies outside the "
                           f"analysis, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    # the analysis is log-spaced, so the density is interpolated on log frequency
    p = np.interp(np.log(f), np.log(frequency), power)
    return math.sqrt(float(np.sum(np.diff(f) * (p[1:] + p[:-1]) / 2)))


@dataclass
class Edge:
    """Slew at the half-supply crossing and the 10 to 90 % transition time of one edge."""

    slew: float
    transition: float


def edge_at(time, values, vdd, rising, after, origin="edge"):
    """The first edge of a node after a given instant."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = time >= after
    time, values = time[keep], values[keep]
    middle = crossings(time, values, vdd / 2, rising)
    if not len(middle):
        raise MeasureError(f"{origin}: no {'rising' if rising else 'falling'} edge after {after:.4g} s")
    centre = middle[0]
    low = crossings(time, values, 0.1 * vdd, rising)
    high = crossings(time, values, 0.9 * vdd, rising)
    start = (low if rising else high)
    stop = (high if rising else low)
    start = start[start <= centre]
    stop = stop[stop >= centre]
    if not len(start) or not len(stop):
        raise MeasureError(f"{origin}: the edge at {centre:.4g} s does not swing from 10 to 90 %")
    index = int(np.searchsorted(time, centre))
    slope = (values[index] - values[index - 1]) / (time[index] - time[index - 1])
    return Edge(abs(float(slope)), float(stop[0] - start[-1]))


@dataclass
class Contribution:
    name: str
    rms_volts: float
    slew: float
    gain_ahead: float
    copies: int = 2

    @property
    def jitter_in(self):
        """Input-referred rms seconds, the copies (a and b lines) being uncorrelated."""
        if self.slew <= 0 or self.gain_ahead <= 0:
            raise MeasureError(f"{self.name}: slew {self.slew:.4g} V/s and gain {self.gain_ahead:.4g} must be positive")
        return math.sqrt(self.copies) * self.rms_volts / self.slew / self.gain_ahead


def total_jitter(contributions):
    return math.sqrt(sum(part.jitter_in**2 for part in contributions))
