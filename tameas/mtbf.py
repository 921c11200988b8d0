"""MTBF of the sequencer's synchronisers from the clock-to-Q sweeps of bench/mtbf.sp."""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import MeasureError
from .fit import line_fit, residuals

PS = 1e-12
NS = 1e-9
YEAR = 365.25 * 86400

CLOCK = 100e6
PULSE_RATE = 100e6
TEST_EDGES = 9
TRIM_CYCLES = 67
ARBITER_LINES = 8

FIELDS = ("offset", "captured", "settled", "finished", "clock_to_q", "excursion",
          "clock_slew", "q_slew")
NOMINAL, LATE, SEARCH, SWEEP = 1, 2, 3, 4

# the case folders of a corner: data direction and the cell of both flops
Case = namedtuple("Case", "rising cell")
CASES = {
    "rise": Case(True, "sky130_fd_sc_hd__dfrtp_1"),
    "fall": Case(False, "sky130_fd_sc_hd__dfrtp_1"),
    "flag": Case(True, "sky130_fd_sc_hd__dfstp_1"),
}

# a point joins the fit only once Q is late by this many tau, and each half decade deeper
# must add within this fraction of the fitted step, which stops the fit at the solver's floor
MIN_EXCESS = 2.0
STEP_TOLERANCE = 0.15
MIN_POINTS = 4
MAX_RMS = 0.1

Metastability = namedtuple(
    "Metastability",
    "tau t0 log_window nominal balance bracket points rms excursion clock_slew q_slew")


def read_runs(path):
    """Header values and the runs of one mtbf_runs.txt, each a dict of its fields."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header, runs = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}:{number}: not a name = value line: {line!r}")
        name = name.strip().split(".")[-1]
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {value.strip()!r}")
        if name == "run":
            runs.append({})
        (runs[-1] if runs else header)[name] = value
    for key in ("vdd_level", "rising"):
        if key not in header:
            raise MeasureError(f"{path}: no {key} line ahead of the runs")
    for index, run in enumerate(runs, 1):
        if run.get("run") != index:
            raise MeasureError(
                f"{path}: run {run.get('run', 0):g} found where run {index} belongs")
        missing = [field for field in ("kind", *FIELDS) if field not in run]
        if missing:
            raise MeasureError(f"{path}: run {index} has no {', '.join(missing)}")
    return header, runs


def check_runs(path, runs):
    for run in runs:
        number = int(run["run"])
        if not run["finished"]:
            raise MeasureError(f"{path}: the transient of run {number} stopped early")
        if not run["settled"]:
            raise MeasureError(f"{path}: Q of run {number} is between the rails at the end")
    kinds = [int(run["kind"]) for run in runs]
    if kinds[:2] != [NOMINAL, LATE] or SEARCH not in kinds or SWEEP not in kinds:
        raise MeasureError(f"{path}: runs are not the nominal, late, search and sweep runs")
    if not runs[0]["captured"]:
        raise MeasureError(f"{path}: the nominal run did not capture the data")
    if runs[1]["captured"]:
        raise MeasureError(f"{path}: the late run captured the data")


def balance_point(runs):
    """Midpoint and width of the last bracket of the search."""
    bracketing = [run for run in runs if run["kind"] in (NOMINAL, LATE, SEARCH)]
    lower = max(run["offset"] for run in bracketing if run["captured"])
    upper = min(run["offset"] for run in bracketing if not run["captured"])
    if lower >= upper:
        raise MeasureError(f"a captured offset ({lower:.6e} s) lies after a missed one "
                           f"({upper:.6e} s)")
    return (lower + upper) / 2, upper - lower


def select(gaps, delays, nominal, tau):
    """Indices of the fit: from the first point late by MIN_EXCESS tau, while the steps hold."""
    start = next((i for i, delay in enumerate(delays) if delay - nominal >= MIN_EXCESS * tau),
                 None)
    if start is None or start + 2 >= len(gaps):
        return []
    chosen = [start, start + 1, start + 2]
    for index in range(start + 3, len(gaps)):
        line = line_fit(np.log(gaps[chosen]), delays[chosen])
        expected = -line.slope * (math.log(gaps[index - 1]) - math.log(gaps[index]))
        step = delays[index] - delays[index - 1]
        if not (1 - STEP_TOLERANCE) * expected <= step <= (1 + STEP_TOLERANCE) * expected:
            break
        chosen.append(index)
    return chosen


def fit_metastability(runs, path="runs"):
    """tau, t0 and the window of t_cq = t0 - tau ln(gap) over the metastable region."""
    balance, bracket = balance_point(runs)
    sweep = [run for run in runs if run["kind"] == SWEEP]
    nominal = runs[0]["clock_to_q"]

    # a missed sweep point lies past the solver's floor, and so does everything after it
    points = []
    for run in sweep:
        if not run["captured"]:
            break
        points.append((balance - run["offset"], run["clock_to_q"]))
    points = [(gap, delay) for gap, delay in points if gap > 0]
    if len(points) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(points)} captured sweep points, need {MIN_POINTS}")
    gaps, delays = (np.array(values) for values in zip(*points))

    steps = -np.diff(delays) / np.diff(np.log(gaps))
    tau = float(np.median(steps))
    if tau <= 0:
        raise MeasureError(f"{path}: clock to Q does not grow as the data nears the clock")
    chosen = []
    for _ in range(3):
        chosen = select(gaps, delays, nominal, tau)
        if len(chosen) < MIN_POINTS:
            raise MeasureError(
                f"{path}: {len(chosen)} points in the metastable region, need {MIN_POINTS}")
        line = line_fit(np.log(gaps[chosen]), delays[chosen])
        tau = -line.slope
        if tau <= 0:
            raise MeasureError(f"{path}: the fitted tau is not positive")

    rms = float(np.sqrt(np.mean(residuals(np.log(gaps[chosen]), delays[chosen], line) ** 2)))
    if rms > MAX_RMS * tau:
        raise MeasureError(f"{path}: fit residual {rms / PS:.2f} ps exceeds {MAX_RMS} tau")

    missed = [run["excursion"] for run in runs if not run["captured"]]
    return Metastability(
        tau=tau, t0=line.intercept, log_window=(line.intercept - nominal) / tau,
        nominal=nominal, balance=balance, bracket=bracket, points=len(chosen), rms=rms,
        excursion=max(missed), clock_slew=runs[0]["clock_slew"], q_slew=runs[0]["q_slew"])


def block(text, name, argument=None, start=0):
    """Body of the first Liberty group `name (argument) {...}` at or after start, and its end.
    Any argument matches when none is given."""
    inside = r'[^)]*' if argument is None else r'\s*"?' + re.escape(argument) + r'"?\s*'
    match = re.compile(r"\b" + name + r"\s*\(" + inside + r"\)\s*\{").search(text, start)
    if not match:
        return None, len(text)
    depth, index = 1, match.end()
    while depth:
        if index >= len(text):
            raise MeasureError(f"Liberty group {name} is not closed")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[match.end():index - 1], index


def numbers(body, name):
    match = re.search(name + r'\s*\(([^;]*)\)\s*;', body)
    if not match:
        raise MeasureError(f"Liberty table has no {name}")
    return np.array([float(value) for value in re.findall(r"[-+0-9.eE]+", match.group(1))])


def liberty_setup(text, cell, rising, clock_slew, data_slew):
    """Setup of pin D against the rising clock, interpolated at both slews, in seconds."""
    body, _ = block(text, "cell", cell)
    if body is None:
        raise MeasureError(f"Liberty file has no cell {cell}")
    pin, _ = block(body, "pin", "D")
    if pin is None:
        raise MeasureError(f"Liberty cell {cell} has no pin D")
    start = 0
    while True:
        timing, start = block(pin, "timing", "", start)
        if timing is None:
            raise MeasureError(f"Liberty pin {cell}/D has no setup_rising arc")
        if re.search(r'timing_type\s*:\s*"setup_rising"', timing):
            break
    table, _ = block(timing, "rise_constraint" if rising else "fall_constraint")
    if table is None:
        raise MeasureError(f"Liberty setup arc of {cell}/D has no table for that edge")
    clock_index, data_index = numbers(table, "index_1"), numbers(table, "index_2")
    values = numbers(table, "values").reshape(len(clock_index), len(data_index))
    by_data = [np.interp(data_slew / NS, data_index, row) for row in values]
    return float(np.interp(clock_slew / NS, clock_index, by_data)) * NS


def liberty_voltage(text):
    match = re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)
    if not match:
        raise MeasureError("Liberty file has no nom_voltage")
    return float(match.group(1))


def log_sum(values):
    values = np.asarray(values, dtype=float)
    top = values.max()
    return float(top + np.log(np.exp(values - top).sum()))


def scientific(log_value):
    """A number given by its natural log, printed even where a float would overflow."""
    exponent10 = log_value / math.log(10)
    power = math.floor(exponent10)
    mantissa = 10 ** (exponent10 - power)
    if round(mantissa, 1) >= 10:
        mantissa, power = mantissa / 10, power + 1
    return f"{mantissa:.1f}e{power:+d}"


def corner_figures(folder, liberty_path, clock=CLOCK):
    """Metastability of every case of a corner, and the log of each case's failure window."""
    liberty = Path(liberty_path).read_text()
    results, log_windows = {}, {}
    for name, case in CASES.items():
        path = Path(folder) / name / "mtbf_runs.txt"
        header, runs = read_runs(path)
        if bool(header["rising"]) != case.rising:
            raise MeasureError(f"{path}: rising = {header['rising']:g}, the case is {name}")
        if abs(header["vdd_level"] - liberty_voltage(liberty)) > 1e-6:
            raise MeasureError(f"{path}: vdd {header['vdd_level']:g} V against "
                               f"{liberty_voltage(liberty):g} V in {liberty_path}")
        check_runs(path, runs)
        result = fit_metastability(runs, path)
        setup = liberty_setup(liberty, case.cell, case.rising, result.clock_slew, result.q_slew)
        resolution = 1 / clock - setup - result.nominal
        if resolution <= 0:
            raise MeasureError(f"{path}: no resolution time left in the clock period")
        results[name] = (result, setup, resolution)
        log_windows[name] = result.log_window - resolution / result.tau
    return results, log_windows


def log_mtbf(log_windows, rates, clock=CLOCK):
    """ln of the MTBF in seconds of one synchroniser, from asynchronous transitions a second."""
    terms = [math.log(clock * rate) + log_windows[name] for name, rate in rates.items() if rate]
    return -log_sum(terms)


def rates(clock=CLOCK):
    """Asynchronous transitions a second of each synchroniser's data, by case.

    inputs_low rises and falls once for each input pulse. A winning arbiter line rises at every
    test edge and falls after it, with trims run back to back. edge_flag rises at most once a
    pulse and falls a fixed time after a clk edge, so only its rise counts."""
    trim_time = TRIM_CYCLES / clock
    arbiter = TEST_EDGES / trim_time
    return {
        "inputs_low": {"rise": PULSE_RATE, "fall": PULSE_RATE},
        "arbiter": {"rise": arbiter, "fall": arbiter},
        "flag": {"flag": PULSE_RATE},
    }


def report(corner, results, log_windows, clock=CLOCK):
    lines = []
    for name, (result, setup, resolution) in results.items():
        lines += [
            f"{corner}_tau_{name}_ps = {result.tau / PS:.1f}",
            f"{corner}_window_{name}_s = {scientific(result.log_window)}",
            f"{corner}_clock_to_q_{name}_ps = {result.nominal / PS:.1f}",
            f"{corner}_setup_{name}_ps = {setup / PS:.1f}",
            f"{corner}_resolution_{name}_ns = {resolution / NS:.3f}",
            f"{corner}_fit_points_{name} = {result.points}",
            f"{corner}_fit_rms_{name}_ps = {result.rms / PS:.2f}",
            f"{corner}_bracket_{name}_s = {result.bracket:.1e}",
            f"{corner}_miss_excursion_{name}_v = {result.excursion:.3f}",
        ]

    per_line = {line: log_mtbf(log_windows, line_rates, clock)
                for line, line_rates in rates(clock).items()}
    per_trim = math.log(clock * TEST_EDGES) + log_sum([log_windows["rise"], log_windows["fall"]])
    whole = -log_sum([-per_line["inputs_low"], -per_line["flag"],
                      math.log(ARBITER_LINES) - per_line["arbiter"]])
    year = math.log(YEAR)
    lines += [
        f"{corner}_mtbf_inputs_low_years = {scientific(per_line['inputs_low'] - year)}",
        f"{corner}_mtbf_arbiter_line_years = {scientific(per_line['arbiter'] - year)}",
        f"{corner}_failures_per_trim = {scientific(per_trim)}",
        f"{corner}_mtbf_flag_years = {scientific(per_line['flag'] - year)}",
        f"{corner}_mtbf_sequencer_years = {scientific(whole - year)}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tameas.mtbf", description=__doc__)
    parser.add_argument("--corner", nargs=3, action="append", required=True,
                        metavar=("NAME", "FOLDER", "LIBERTY"),
                        help="corner name, its run folder (rise, fall, flag) and Liberty file")
    parser.add_argument("--clock", type=float, default=CLOCK, help="clock frequency, Hz")
    args = parser.parse_args(argv)
    try:
        output = []
        for corner, folder, liberty in args.corner:
            results, log_windows = corner_figures(folder, liberty, args.clock)
            output += report(corner, results, log_windows, args.clock)
    except (MeasureError, OSError) as error:
        print(f"mtbf: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
