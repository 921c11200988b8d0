"""Write the made-up sign-off folder that the unit tests of doc/plots.py read.

Run it with python3 from any folder. The folder plot_signoff/ is written beside it.
"""

from pathlib import Path

import numpy as np

PS = 1e-12
NS = 1e-9
VDD = 1.8

# a gain of 100 that compresses by 5 % at the ends of +-5 ps, with a 20 ps output offset
GAIN = 100.0
COMPRESSION = 0.002
OUTPUT_OFFSET = 20 * PS
LATENCY = 3 * NS

START = 5 * NS
PERIOD = 25 * NS
WIDTH = 10 * NS
RAMP = 30 * PS
# the sweep bench's order, which alternates sign from each pulse to the next
INPUTS = [step * PS for step in (0, 5, -5, 4, -4, 3, -3, 2, -2, 1, -1)]

# offsets in ps of three mismatch samples, before and after trim
OFFSETS = [(2.5, 1.25), (0.75, 1.5), (3.5, 0.25)]

NOTE = "made-up test data for the unit tests of doc/plots.py, not a simulation"


def output_difference(dt_in):
    ps = dt_in / PS
    return GAIN * ps * (1 - COMPRESSION * ps * ps) * PS + OUTPUT_OFFSET


def edges():
    rows = []
    for number, dt_in in enumerate(INPUTS):
        source = START + number * PERIOD
        out_a = source + LATENCY
        rows.append({"in_a": source, "in_b": source + dt_in,
                     "out_a": out_a, "out_b": out_a + output_difference(dt_in)})
    return rows


def write_waves(path, rows):
    """A wrdata file with only the corners of each 30 ps ramp as rows."""
    columns = list(rows[0])
    corners = {name: [(0.0, 0.0)] for name in columns}
    for row in rows:
        for name, rise in row.items():
            corners[name] += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                              (rise + WIDTH - RAMP / 2, VDD), (rise + WIDTH + RAMP / 2, 0.0)]
    stop = START + len(rows) * PERIOD
    time = np.unique([t for points in corners.values() for t, _ in points] + [stop])
    table = [time] + [np.interp(time, *zip(*corners[name])) for name in columns]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<19}" for name in ["time", *columns]) + "\n")
        for values in zip(*table):
            handle.write(" " + " ".join(f"{value: .12e}" for value in values) + "\n")


def write_run(folder, corner, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at {corner}, {VDD} V, 27 C\n* {NOTE}\n.end\n")
    (folder / "cells.spice").write_text(f"* The cells of this bench\n* ta_stage1, extracted by Magic\n"
                                        f"* {NOTE}\n")
    lines = [f"# {NOTE}"] + [f"{name} = {value:.6g}" for name, value in figures]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def main():
    root = Path(__file__).resolve().parent / "plot_signoff"
    root.mkdir(parents=True, exist_ok=True)
    (root / "NOTE.txt").write_text(
        f"Written by make_plot_cases.py: {NOTE}. Only the tt sweep and three mismatch samples "
        "are present.\n")

    # the figures that the sign-off would print, from the exact edge times
    rows = edges()
    dt_in = np.array([row["in_b"] - row["in_a"] for row in rows])
    dt_out = np.array([row["out_b"] - row["out_a"] for row in rows])
    slope, intercept = np.polyfit(dt_in, dt_out, 1)
    deviation = dt_out - (slope * dt_in + intercept)
    error = np.abs(deviation).max() / (slope * 5 * PS) * 100

    sweep = root / "spec" / "sweep" / "tt"
    write_run(sweep, "tt", [("gain", slope), ("fit_error_pct", error)])
    write_waves(sweep / "sweep.txt", rows)

    for number, (before, after) in enumerate(OFFSETS, 1):
        write_run(root / "spec" / "mismatch" / f"tt_sample_{number}", "tt",
                  [("offset_in_before_ps", before), ("offset_in_after_ps", after),
                   ("gain", GAIN)])


if __name__ == "__main__":
    main()
