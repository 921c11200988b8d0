import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasureError


def crossings(time, values, level, rising=True):
    """Times where a sampled waveform crosses a level, by linear interpolation."""
    offset = np.asarray(values, dtype=float) - level
    if rising:
        hits = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        hits = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = offset[hits], offset[hits + 1]
    return t0 + (t1 - t0) * (-v0 / (v1 - v0))


def line_pair(stem):
    """Column names of the a and b lines at one boundary (in, n0 ... n4, out)."""
    if stem in ("in", "out"):
        return f"{stem}_a", f"{stem}_b"
    return f"{stem}a", f"{stem}b"


class MissingEdge(MeasureError):
    def __init__(self, pulse, column, kind="rising"):
        self.pulse = pulse
        self.column = column
        super().__init__(f"{pulse.origin}: {pulse.label}: no {kind} edge on {column}")


@dataclass
class Pulse:
    """One source pulse and the first rising edge of every column inside its window."""

    number: int
    source: float
    start: float = math.nan
    end: float = math.nan
    edges: dict = field(default_factory=dict)
    origin: str = ""

    @property
    def label(self):
        return f"pulse {self.number} at {self.source * 1e9:.3f} ns"

    def has(self, *columns):
        return all(self.edges.get(column) is not None for column in columns)

    def time(self, column):
        value = self.edges.get(column)
        if value is None:
            raise MissingEdge(self, column)
        return value

    def dt(self, stem):
        a, b = line_pair(stem)
        return self.time(b) - self.time(a)


class Edges:
    """Threshold crossings of one waveform file, paired per source pulse."""

    def __init__(self, waves, vdd):
        if not vdd > 0:
            raise MeasureError(f"{waves.path}: supply {vdd} V is not a positive voltage")
        self.waves = waves
        self.level = vdd / 2
        self._found = {}

    def rising(self, column):
        return self._crossings(column, True)

    def falling(self, column):
        return self._crossings(column, False)

    def _crossings(self, column, rising):
        key = (column, rising)
        if key not in self._found:
            self._found[key] = crossings(self.waves.time, self.waves[column], self.level, rising)
        return self._found[key]

    def pulses(self, columns, source="in_a", guard=None, span=None):
        """Pair the columns' edges per pulse of the source column.

        A window opens a guard before its source edge and closes where the next one
        opens, or at the end of the data for the last pulse. With span, no window
        reaches further than that after its own source edge.
        """
        waves = self.waves
        sources = self.rising(source)
        if len(sources) == 0:
            raise MeasureError(f"{waves.path}: no rising edge on {source}, so no pulses to measure")
        gaps = np.diff(sources)
        if guard is None:
            guard = gaps.min() / 2 if len(gaps) else sources[0] - waves.time[0]
        elif len(gaps) and guard >= gaps.min():
            raise MeasureError(
                f"{waves.path}: guard {guard * 1e9:.3f} ns is not shorter than the "
                f"smallest pulse gap {gaps.min() * 1e9:.3f} ns")

        starts = np.maximum(sources - guard, waves.time[0])
        ends = np.append(starts[1:], np.nextafter(waves.time[-1], math.inf))
        if span is not None:
            ends = np.minimum(ends, sources + span)

        columns = list(dict.fromkeys([source, *columns]))
        pulses = [Pulse(j + 1, float(sources[j]), float(starts[j]), float(ends[j]),
                        origin=str(waves.path))
                  for j in range(len(sources))]
        for column in columns:
            edges = self.rising(column)
            first = np.searchsorted(edges, starts, side="left")
            for pulse, index in zip(pulses, first):
                found = index < len(edges) and edges[index] < pulse.end
                pulse.edges[column] = float(edges[index]) if found else None
        return pulses

    def fall_after(self, pulse, column):
        """First falling edge of a column after its rising edge, inside the pulse window."""
        rise = pulse.time(column)
        falls = self.falling(column)
        index = np.searchsorted(falls, rise, side="right")
        if index < len(falls) and falls[index] < pulse.end:
            return float(falls[index])
        raise MissingEdge(pulse, column, "falling")


def format_edge_list(pulses, columns):
    """Edge times in ns, one pulse a row, '-' where a window has no edge."""
    lines = ["pulse " + " ".join(columns)]
    for pulse in pulses:
        cells = []
        for column in columns:
            value = pulse.edges.get(column)
            cells.append("-" if value is None else f"{value * 1e9:.7f}")
        lines.append(f"{pulse.number} " + " ".join(cells))
    return "\n".join(lines) + "\n"


def read_edge_list(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    rows = [(number, fields) for number, fields in rows if fields and not fields[0].startswith("#")]
    if not rows or rows[0][1][0] != "pulse":
        raise MeasureError(f"{path}: no header line starting with 'pulse'")

    columns = rows[0][1][1:]
    pulses = []
    for number, fields in rows[1:]:
        if len(fields) != len(columns) + 1:
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(columns) + 1}")
        try:
            edges = {column: None if cell == "-" else float(cell) * 1e-9
                     for column, cell in zip(columns, fields[1:])}
            index = int(fields[0])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a row of edge times") from None
        source = edges.get("in_a")
        if source is None:
            raise MeasureError(f"{path}: line {number} has no in_a edge")
        pulses.append(Pulse(index, source, edges=edges, origin=str(path)))
    if not pulses:
        raise MeasureError(f"{path}: no pulses")
    return pulses
