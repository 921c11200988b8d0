import re
from pathlib import Path

import numpy as np

from . import MeasureError

# ngspice may keep the hierarchy or the v() wrapper in a header name
_WRAPPED = re.compile(r"^v\((.*)\)$")


def short_name(name):
    name = name.lower()
    match = _WRAPPED.match(name)
    if match:
        name = match.group(1)
    return name.rsplit(".", 1)[-1]


class Waves:
    def __init__(self, path, names, data, resolution=0.0):
        self.path = Path(path)
        self.names = list(names)
        self.data = data
        self.resolution = resolution
        self._exact = {name.lower(): column for column, name in enumerate(self.names)}
        self._short = {}
        for column, name in enumerate(self.names):
            self._short.setdefault(short_name(name), []).append(column)

    def __len__(self):
        return len(self.data)

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        key = name.lower()
        if key in self._exact:
            return self._exact[key]
        found = self._short.get(key, [])
        if len(found) > 1:
            clash = ", ".join(self.names[column] for column in found)
            raise MeasureError(f"{self.path}: column {name} is ambiguous ({clash})")
        if not found:
            have = " ".join(self.names[1:])
            raise MeasureError(f"{self.path}: no column {name} (the file has: {have})")
        return found[0]

    def __contains__(self, name):
        try:
            self.column(name)
        except MeasureError:
            return False
        return True

    def __getitem__(self, name):
        return self.data[:, self.column(name)]

    def require(self, names):
        for name in names:
            self.column(name)

    def final(self, name):
        return float(self[name][-1])

    def average(self, name, start, stop):
        """Time-weighted mean of a column between two instants."""
        time = self.time
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(
                f"{self.path}: cannot average {name} over {start:.4g} to {stop:.4g} s, "
                f"the data covers {time[0]:.4g} to {time[-1]:.4g} s")
        values = self[name]
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.concatenate(([np.interp(start, time, values)], values[inside],
                            [np.interp(stop, time, values)]))
        return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def _resolution(token):
    """Time step that the number format of the last row can still show."""
    mantissa, _, exponent = token.lower().partition("e")
    digits = len(mantissa.split(".", 1)[1]) if "." in mantissa else 0
    return 10.0 ** (int(exponent or 0) - digits)


def read_waves(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0][1]
    if names[0].lower() != scale:
        raise MeasureError(
            f"{path}: the first line must name the columns starting with {scale} "
            f"(found '{' '.join(names[:3])} ...'); write it with wr_vecnames and wr_singlescale")
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise MeasureError(f"{path}: column {name} appears twice")
        seen.add(name.lower())

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    width = len(names)
    flat = []
    for number, fields in rows:
        if len(fields) != width:
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, the header names {width} "
                "(file cut short or garbled)")
        flat.extend(fields)

    try:
        data = np.array(flat, dtype=float).reshape(len(rows), width)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}: line {number}: '{field}' is not a number") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(
            f"{path}: line {rows[row][0]}: {names[column]} is {data[row, column]}")
    backward = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if len(backward):
        raise MeasureError(f"{path}: line {rows[backward[0] + 1][0]}: {scale} runs backwards")

    return Waves(path, names, data, _resolution(rows[-1][1][0]))
