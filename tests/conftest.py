import numpy as np
import pytest

VDD = 1.8
PS = 1e-12
NS = 1e-9
EDGE = 30e-12

STEMS = ["in", "n0", "n1", "n2", "n3", "n4", "out"]
LATENCY = {"n0": 0.1 * NS, "n1": 0.1 * NS, "n2": 0.3 * NS, "n3": 0.9 * NS, "n4": 2.4 * NS,
           "out": 0.1 * NS}


def names(stem):
    if stem in ("in", "out"):
        return f"{stem}_a", f"{stem}_b"
    return f"{stem}a", f"{stem}b"


def place(later_input, latency, dt):
    """Output edges whose earlier one follows the later input edge by the latency."""
    first = later_input + latency
    return (first, first + dt) if dt >= 0 else (first - dt, first)


def chain_edges(dt_ins, stage, start=5 * NS, period=25 * NS, latency=LATENCY):
    """Rising edge times of every boundary for a chain whose stage k maps dT by stage(k, dT)."""
    pulses = []
    for j, dt in enumerate(dt_ins):
        source = start + j * period
        edges = {"in_a": source, "in_b": source + dt}
        for index, stem in enumerate(STEMS[1:], 1):
            previous = names(STEMS[index - 1])
            later = max(edges[previous[0]], edges[previous[1]])
            if stem.startswith("n") and stem != "n0":
                dt = stage(int(stem[1:]), dt)
            a, b = names(stem)
            edges[a], edges[b] = place(later, latency[stem], dt)
        pulses.append(edges)
    return pulses


def linear_stage(alphas, betas, twists=(0, 0, 0, 0)):
    def stage(k, dt):
        dt = -dt if twists[k - 1] else dt
        return alphas[k - 1] * dt + betas[k - 1]
    return stage


def ln_stage(taus, offsets, betas):
    def stage(k, dt):
        toff = offsets[k - 1]
        return taus[k - 1] * np.log((toff + dt) / (toff - dt)) + betas[k - 1]
    return stage


def high_times(pulses, width=12.5 * NS, shrink=0.2 * NS):
    """Fall times for every edge: each boundary's pulse is a little shorter than the one before."""
    falls = []
    for edges in pulses:
        fall = {}
        for index, stem in enumerate(STEMS):
            for name in names(stem):
                if edges.get(name) is not None:
                    fall[name] = edges[name] + width - index * shrink
        for name, rise in edges.items():
            if name not in fall and rise is not None:
                fall[name] = rise + width
        falls.append(fall)
    return falls


def write_waves(path, pulses, falls=None, stop=None, rename=None, extra=None, digits=15):
    """Write a wrdata-style file with a 30 ps ramp at every rising and falling edge."""
    falls = falls or high_times(pulses)
    columns = list(dict.fromkeys(name for edges in pulses for name in edges))
    last = max(max(f.values()) for f in falls)
    stop = stop or last + 2 * NS

    breaks = {name: [] for name in columns}
    for edges, fall in zip(pulses, falls):
        for name in columns:
            rise = edges.get(name)
            if rise is None:
                continue
            breaks[name] += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                             (fall[name] - EDGE / 2, VDD), (fall[name] + EDGE / 2, 0.0)]

    grid = [np.linspace(0, stop, 2001)]
    grid += [np.array([t for t, _ in points]) for points in breaks.values()]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]

    table = {"time": time}
    for name in columns:
        points = sorted(breaks[name])
        if points:
            t, v = zip(*points)
            table[name] = np.interp(time, [0.0, *t, stop + 1], [0.0, *v, 0.0])
        else:
            table[name] = np.zeros_like(time)
    for name, function in (extra or {}).items():
        table[name] = function(time)

    header = [rename.get(name, name) if rename else name for name in table]
    data = np.column_stack(list(table.values()))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<22}" for name in header) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .{digits}e}" for value in row) + "\n")
    return path


def drop(pulses, number, column):
    """Copy of the edge list with one edge removed (pulse numbers start at 1)."""
    pulses = [dict(edges) for edges in pulses]
    pulses[number - 1][column] = None
    return pulses


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def line(rises, falls=(), edge=EDGE, low=0.0, high=VDD):
    """A logic line that ramps up at each rise and down at each fall, 30 ps each way."""
    points = [(0.0, low)]
    for t, start, end in sorted([(t, low, high) for t in rises] + [(t, high, low) for t in falls]):
        points += [(t - edge / 2, start), (t + edge / 2, end)]
    times, values = zip(*points)

    def shape(time):
        return np.interp(time, times, values)
    return shape


def write_columns(path, stop, columns, step=5e-12, extra_times=()):
    """A wrdata-style file of the given column functions on a grid fine enough for 30 ps edges."""
    time = np.unique(np.concatenate([np.arange(0.0, stop, step), np.asarray(extra_times, float)]))
    table = {"time": time, **{name: function(time) for name, function in columns.items()}}
    data = np.column_stack(list(table.values()))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<22}" for name in table) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .15e}" for value in row) + "\n")
    return path


def arbiter_columns(copy, dts, offset, slot=4 * NS, start=1 * NS, high=2 * NS):
    """Lines and outputs of an arbiter copy that reads a wherever t(b) - t(a) exceeds its offset."""
    rises = [start + j * slot for j in range(len(dts))]
    won = {"a": [], "b": []}
    for t, dt in zip(rises, dts):
        won["a" if dt > offset else "b"].append(t)
    return {f"copy{copy}a": line(rises, [t + high for t in rises]),
            f"copy{copy}b": line([t + dt for t, dt in zip(rises, dts)],
                                 [t + dt + high for t, dt in zip(rises, dts)]),
            f"copy{copy}_af": line([t + 0.5 * NS for t in won["a"]], [t + 2.3 * NS for t in won["a"]]),
            f"copy{copy}_bf": line([t + 0.5 * NS for t in won["b"]], [t + 2.3 * NS for t in won["b"]])}
