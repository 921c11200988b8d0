from dataclasses import dataclass, field

import numpy as np

from . import MeasureError

LOW = 0.1
HIGH = 0.9

# a pulse shorter than this share of the source's high time is a runt
SHORTEST = 0.8

# an edge whose partner on the other line is further away than this has none
PARTNER = 1e-9


@dataclass
class Swings:
    """Full-swing edges of one line at half supply, and excursions that turned back."""

    rises: list = field(default_factory=list)
    falls: list = field(default_factory=list)
    partial: list = field(default_factory=list)


def _zones(values, vdd, low, high):
    zone = np.ones(len(values), dtype=int)
    zone[values <= low * vdd] = 0
    zone[values >= high * vdd] = 2
    return zone


def swings(time, values, vdd, origin="", low=LOW, high=HIGH):
    """Split a logic waveform into full-swing edges and partial swings.

    A full edge leaves one rail band (below low or above high, as shares of vdd) and
    reaches the other, crossing half supply exactly once. An excursion that returns to
    the band it left, or crosses half supply more than once, is a partial swing and is
    listed by the time it left its band.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    zone = _zones(values, vdd, low, high)
    if zone[0] == 1:
        raise MeasureError(f"{origin}: starts at {values[0]:.3f} V, between the rails")

    # runs of equal zone
    change = np.nonzero(np.diff(zone))[0] + 1
    starts = np.concatenate(([0], change))
    kinds = zone[starts]
    ends = np.append(change, len(zone))

    result = Swings()
    level = vdd / 2
    j = 0
    while j < len(kinds) - 1:
        # j is a rail run; the next rail run closes the excursion
        k = j + 1
        while k < len(kinds) and kinds[k] == 1:
            k += 1
        if k == len(kinds):
            raise MeasureError(
                f"{origin}: ends at {values[-1]:.3f} V in the middle of a swing that began at "
                f"{time[ends[j] - 1] * 1e9:.3f} ns")
        first, last = ends[j] - 1, starts[k]
        left = time[first]
        if kinds[k] == kinds[j]:
            result.partial.append(left)
        else:
            rising = kinds[k] > kinds[j]
            above = values[first:last + 1] >= level
            crossed = np.nonzero(above[:-1] != above[1:])[0]
            if len(crossed) != 1:
                result.partial.append(left)
            else:
                index = first + crossed[0]
                t0, t1 = time[index], time[index + 1]
                v0, v1 = values[index] - level, values[index + 1] - level
                edge = t0 + (t1 - t0) * (-v0 / (v1 - v0))
                (result.rises if rising else result.falls).append(float(edge))
        j = k
    return result


def high_times(line, origin=""):
    """Each full-swing rise paired with the next fall."""
    widths = []
    for rise in line.rises:
        later = [fall for fall in line.falls if fall > rise]
        if not later:
            raise MeasureError(f"{origin}: the pulse that rises at {rise * 1e9:.3f} ns never falls")
        widths.append((rise, later[0] - rise))
    return widths


def unpaired(these, those, partner=PARTNER):
    """Edges of one line with no edge of the other line within the partner window."""
    others = np.asarray(those, dtype=float)
    return [t for t in these if not len(others) or np.min(np.abs(others - t)) > partner]


@dataclass
class Runts:
    partial: int
    short: int
    unpaired: int
    pulses: int
    details: list

    @property
    def total(self):
        return self.partial + self.short + self.unpaired


def count_runts(lines, reference_width, shortest=SHORTEST, partner=PARTNER):
    """Runts on a pair of lines, given as {name: Swings}.

    Each partial swing, each high pulse shorter than the given share of the source's
    high time and each edge with no partner on the other line counts once.
    """
    if len(lines) != 2:
        raise MeasureError(f"runts are counted on a pair of lines, got {len(lines)}")
    if not reference_width > 0:
        raise MeasureError(f"source high time {reference_width} s is not positive")
    (name_a, line_a), (name_b, line_b) = lines.items()
    details = []
    partial = short = lost = 0

    for name, line in lines.items():
        partial += len(line.partial)
        details += [f"{name}: partial swing leaving its rail at {t * 1e9:.3f} ns" for t in line.partial]
        for rise, width in high_times(line, name):
            if width < shortest * reference_width:
                short += 1
                details.append(f"{name}: pulse at {rise * 1e9:.3f} ns is high for {width * 1e9:.3f} ns")

    for (name, line), (other_name, other) in (((name_a, line_a), (name_b, line_b)),
                                              ((name_b, line_b), (name_a, line_a))):
        for kind in ("rises", "falls"):
            alone = unpaired(getattr(line, kind), getattr(other, kind), partner)
            lost += len(alone)
            edge = "rising" if kind == "rises" else "falling"
            details += [f"{name}: {edge} edge at {t * 1e9:.3f} ns has no partner on {other_name}"
                        for t in alone]

    return Runts(partial, short, lost, len(line_a.rises), details)
