import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .arbiter import read_steps, switching_point
from .edges import Edges, MissingEdge, Pulse, format_edge_list, line_pair
from .fit import fit_error_pct
from .noise import Contribution, band_noise, edge_at, total_jitter
from .runt import count_runts, high_times, swings
from .stages import (STAGES, boundary_columns, chain_fit, core_columns, crossbar_skew,
                     input_range, polarity_score, read_arbiters, stage_fit, stage_fits,
                     differences_in_test_mode, trim_misses, twist_rule, width_ratio)
from .waves import read_waves

PS = 1e-12

# windows open 1 ns before their in_a edge, far more than any dTin, so that an edge
# arriving late at 100 MHz still lands in its own pulse's window
GUARD = 1e-9

# a point stepped to exactly +-5 ps can measure a little beyond it at the pins
INNER_LIMIT = 5.25 * PS

NOMINAL_TOLERANCE = 0.5 * PS

STAGE1_POINTS = [-4 * PS, -2 * PS, 0.0, 2 * PS, 4 * PS]
FINE_TIME = 1e-16


def note(text):
    print(f"note: {text}", file=sys.stderr)


def pair(edges, columns):
    """Pulses of the file, with no window longer than the smallest gap between pulses."""
    sources = edges.rising("in_a")
    span = float(np.diff(sources).min()) if len(sources) > 1 else None
    return edges.pulses(columns, guard=GUARD, span=span)


def load(path, vdd, columns):
    waves = read_waves(path)
    waves.require(columns)
    if waves.resolution > FINE_TIME:
        note(f"{path}: times are written in steps of {waves.resolution:.0e} s "
             "(set numdgt=15 before wrdata for finer edges)")
    edges = Edges(waves, vdd)
    pulses = pair(edges, columns)
    for pulse in pulses:
        pulse.time("in_b")
    return edges, pulses


def require_all(pulses, columns):
    for pulse in pulses:
        for column in columns:
            pulse.time(column)


def expect_inputs(pulses, nominal, path):
    """Check that a file holds exactly the pulses that the deck was meant to apply."""
    listed = ", ".join(f"{value / PS:+g}" for value in nominal)
    if len(pulses) != len(nominal):
        raise MeasureError(f"{path}: {len(pulses)} pulses, expected {len(nominal)} (dTin {listed} ps)")
    for pulse, value in zip(pulses, nominal):
        if abs(pulse.dt("in") - value) > NOMINAL_TOLERANCE:
            raise MeasureError(
                f"{path}: {pulse.label} has dTin {pulse.dt('in') / PS:+.3f} ps, "
                f"expected {value / PS:+g} ps")


def sweep(run_dir, vdd):
    path = run_dir / "sweep.txt"
    columns = boundary_columns()
    edges, pulses = load(path, vdd, columns)
    if len(pulses) < 3:
        raise MeasureError(f"{path}: {len(pulses)} pulses, need at least 3 for a fit")
    require_all(pulses, columns)

    line, error = fit_error_pct([p.dt("in") for p in pulses], [p.dt("out") for p in pulses], 5 * PS)
    figures = [("gain", line.slope), ("fit_error_pct", error)]
    for k, stage in enumerate(stage_fits(pulses), 1):
        figures += [
            (f"alpha_{k}", stage.slope),
            (f"range_{k}_ps", input_range(pulses, k) / PS),
            (f"width_ratio_{k}", min(width_ratio(edges, pulse, k) for pulse in pulses)),
        ]
    return figures


def stage1(run_dir, vdd):
    """Stage 1 alone between its input buffer and a copy of stage 2."""
    path = run_dir / "stage1.txt"
    columns = ["in_a", "in_b", "n0a", "n0b", "n1a", "n1b"]
    _, pulses = load(path, vdd, columns)
    expect_inputs(pulses, STAGE1_POINTS, path)
    require_all(pulses, columns)
    line = stage_fit(pulses, 1)
    if line.slope <= 0:
        raise MeasureError(f"{path}: stage gain {line.slope:.4g} is not positive")
    return [("alpha_1", line.slope), ("beta_1_ps", line.intercept / PS),
            ("offset_in_ps", line.intercept / line.slope / PS)]


def sweep_wide(run_dir, vdd):
    path = run_dir / "sweep_wide.txt"
    _, pulses = load(path, vdd, ["in_a", "in_b", "out_a", "out_b"])
    complete = [p for p in pulses if p.has("out_a", "out_b")]
    saturated = [p for p in pulses if not p.has("out_a", "out_b")]

    inner = [p for p in complete if abs(p.dt("in")) <= INNER_LIMIT]
    if len(inner) < 2:
        raise MeasureError(f"{path}: {len(inner)} points within 5 ps have both output edges, need 2")
    figures = [("gain_inner", chain_fit(inner).slope), ("saturated_points", len(saturated))]

    # a saturated point has no output to fit, so the figure is printed as nan and fails
    # while the bench still reports
    if saturated:
        for pulse in saturated:
            lost = " ".join(c for c in ("out_a", "out_b") if not pulse.has(c))
            print(f"saturated: {pulse.label}, dTin {pulse.dt('in') / PS:+.2f} ps, no edge on {lost}",
                  file=sys.stderr)
        figures.append(("fit_error_pct", math.nan))
    else:
        _, error = fit_error_pct([p.dt("in") for p in pulses], [p.dt("out") for p in pulses],
                                 10 * PS)
        figures.append(("fit_error_pct", error))
    return figures


def power(run_dir, vdd):
    path = run_dir / "power.txt"
    columns = boundary_columns()
    edges, windowed = load(path, vdd, columns + ["i_vdda", "i_vddd"])
    if len(windowed) < 2:
        raise MeasureError(f"{path}: {len(windowed)} pulse, need 2 to average over whole periods")

    waves = edges.waves
    first, last = windowed[0].source, windowed[-1].source
    current = waves.average("i_vdda", first, last) + waves.average("i_vddd", first, last)
    if current <= 0:
        raise MeasureError(
            f"{path}: mean supply current {current:.4g} A is not positive; "
            "i_vdda and i_vddd must be the currents into the circuit")

    ordered = in_order(edges, columns, path)
    pulses = ordered or windowed
    out = sum(p.has("out_a", "out_b") for p in pulses)
    ratios = []
    for pulse in pulses:
        for k in range(1, STAGES + 1):
            try:
                ratios.append(width_ratio(edges, pulse, k))
            except MissingEdge:
                pass
    if not ratios:
        note(f"{path}: no pulse has the edges for a width ratio")

    # the first pulse after the idle time starts from fully reset latches, so the steady
    # transfer is fitted without it and its own deviation is printed apart
    gain = error = first = math.nan
    if ordered and len(ordered) >= 3:
        steady = ordered[1:]
        line, error = fit_error_pct([p.dt("in") for p in steady], [p.dt("out") for p in steady],
                                    5 * PS)
        gain = line.slope
        head = ordered[0]
        first = (head.dt("out") - line.slope * head.dt("in") - line.intercept) / (gain * 5 * PS) * 100
    return [
        ("power_mw", vdd * current * 1e3),
        ("edges_out", out),
        ("edges_missing", len(pulses) - out),
        ("width_ratio_min", min(ratios) if ratios else math.nan),
        ("edges_complete", int(bool(ordered))),
        ("gain_steady", gain),
        ("fit_error_steady_pct", error),
        ("first_pulse_error_pct", first),
    ]


def in_order(edges, columns, path):
    """Pulses with the n-th rising edge of every line paired, or None where a line lost one.

    A window per source pulse pairs an output edge with the wrong pulse once the chain's
    latency exceeds the period, so at short periods every line must carry exactly one rising
    edge for each source pulse.
    """
    sources = edges.rising("in_a")
    lost = {column: len(edges.rising(column)) for column in columns
            if len(edges.rising(column)) != len(sources)}
    if lost:
        listed = ", ".join(f"{column} {found}" for column, found in lost.items())
        note(f"{path}: {len(sources)} source pulses but {listed} rising edges")
        return None
    pulses = []
    for j, source in enumerate(sources):
        pulse = Pulse(j + 1, float(source), float(source), math.inf, origin=str(path))
        pulse.edges = {column: float(edges.rising(column)[j]) for column in columns}
        pulses.append(pulse)
    return pulses


def applied_twists(run_dir):
    log = run_dir / "run.log"
    if not log.is_file():
        return {}
    found = re.findall(r"^\s*twist_applied_(\d+)\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    return {int(k): round(float(value)) for k, value in found}


def mismatch(run_dir, vdd):
    columns = boundary_columns()
    cores = core_columns()
    path = run_dir / "mm_untwisted.txt"
    _, untwisted = load(path, vdd, columns + cores)
    expect_inputs(untwisted, [-2 * PS, 0.0, 2 * PS], path)
    require_all(untwisted, columns)
    fits = stage_fits(untwisted)
    gain = chain_fit(untwisted).slope
    if gain <= 0:
        raise MeasureError(f"{path}: chain gain {gain:.4g} is not positive")

    test = read_waves(run_dir / "mm_test.txt")
    reads = read_arbiters(test, vdd)
    test_betas = differences_in_test_mode(Edges(test, vdd))
    twists = twist_rule([read.polarity for read in reads])

    # the later runs hold the 0 ps pulse alone
    path = run_dir / "mm_twisted.txt"
    _, twisted = load(path, vdd, ["in_a", "in_b", "out_a", "out_b"])
    expect_inputs(twisted, [0.0], path)
    require_all(twisted, ["out_a", "out_b"])

    # the deck sets the twists itself, so a rule that differs would judge another circuit
    applied = applied_twists(run_dir)
    if applied:
        for k, twist in enumerate(twists, 1):
            if applied.get(k) != twist:
                raise MeasureError(
                    f"{run_dir / 'run.log'}: the deck applied twist_{k} = {applied.get(k)}, "
                    f"the rule gives {twist}")

    path = run_dir / "mm_crossed.txt"
    crossed_columns = boundary_columns()[:-2] + cores
    _, crossed = load(path, vdd, crossed_columns)
    expect_inputs(crossed, [0.0], path)

    before = untwisted[1].dt("out") / PS
    after = twisted[0].dt("out") / PS
    score = polarity_score([fit.intercept for fit in fits], reads)
    figures = [
        ("offset_in_before_ps", abs(before) / gain),
        ("offset_in_after_ps", abs(after) / gain),
        ("offset_power_margin_ps2", 0.81 * before**2 - after**2),
        ("polarity_margin", score.margin),
    ]
    ahead = 1.0
    for k, (fit, read, twist, test_beta) in enumerate(zip(fits, reads, twists, test_betas), 1):
        ahead *= fit.slope
        figures += [
            (f"alpha_{k}", fit.slope),
            (f"beta_{k}_ps", fit.intercept / PS),
            (f"beta_in_{k}_ps", fit.intercept / ahead / PS),
            (f"beta_test_{k}_ps", test_beta / PS),
            (f"beta_test_difference_{k}_ps", (test_beta - fit.intercept) / PS),
            (f"read_{k}", read.code),
            (f"twist_{k}", twist),
            (f"straight_skew_{k}_ps", crossbar_skew(untwisted[1], k) / PS),
            (f"crossed_skew_{k}_ps", crossbar_skew(crossed[0], k, crossed=True) / PS),
        ]

    # the real-number model on this sample's own stages: the rule on the exact beta signs
    # against the smallest offset of every pattern. Imported here because the model bench
    # imports this module
    from .model import build_model, run_model
    model = run_model(build_model(run_dir), [fit.slope for fit in fits],
                      [fit.intercept for fit in fits], first_stage=1, stages=STAGES)
    figures += [
        ("model_rule_pattern", model["rule_pattern"]),
        ("model_best_pattern", model["smallest_pattern"]),
        ("model_rule_offset_in_ps", abs(model["rule_offset_ps"]) / model["gain"]),
        ("model_best_offset_in_ps", abs(model["smallest_offset_ps"]) / model["gain"]),
        ("model_rule_misses", int(model["rule_pattern"] != model["smallest_pattern"])),
    ]

    zero = untwisted[1]
    edge_out = zero.dt("out") - zero.dt("n4")
    figures += [("edge_in_skew_ps", (zero.dt("n0") - zero.dt("in")) / PS),
                ("edge_out_skew_ps", edge_out / PS),
                ("edge_out_skew_in_ps", edge_out / ahead / PS)]

    figures += [("eligible", score.eligible), ("matches", score.matches),
                ("misreads", score.misreads), ("gain", gain)]
    return figures


def search_runs(run_dir):
    log = run_dir / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no log, so the number of search runs is unknown")
    found = re.findall(r"^\s*search_runs\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} search_runs lines, expected 1")
    try:
        runs = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: search_runs = {found[0]!r} is not a number") from None
    if not math.isfinite(runs) or runs != int(runs) or runs < 2:
        raise MeasureError(f"{log}: search_runs = {found[0]} is not a count of 2 or more")
    return int(runs)


def arbiter(run_dir, vdd):
    """Offset of each stage's arbiter copy, the input difference where it turns from b to a."""
    columns = {k: [f"copy{k}a", f"copy{k}b", f"copy{k}_af", f"copy{k}_bf"]
               for k in range(1, STAGES + 1)}
    runs = []
    for number in range(1, search_runs(run_dir) + 1):
        waves = read_waves(run_dir / f"arbiter_{number}.txt")
        waves.require([name for names in columns.values() for name in names])
        runs.append(Edges(waves, vdd))

    # a copy whose offset lies outside the search is printed as nan, so the others still report
    offsets, resolutions = [], []
    for k, names in columns.items():
        steps = [step for edges in runs for step in read_steps(edges, *names)]
        try:
            switch = switching_point(steps, origin=f"{run_dir}: arbiter copy of stage {k}")
            offsets.append((f"arbiter_offset_{k}_ps", switch.offset / PS))
            resolutions.append((f"arbiter_resolution_{k}_ps", switch.resolution / PS))
        except MeasureError as error:
            note(str(error))
            offsets.append((f"arbiter_offset_{k}_ps", math.nan))
            resolutions.append((f"arbiter_resolution_{k}_ps", math.nan))
    return offsets + resolutions


def trim(run_dir, vdd):
    path = run_dir / "trim.txt"
    edges, pulses = load(path, vdd, ["in_a", "in_b", "out_a", "out_b"])
    expect_inputs(pulses, [-3 * PS, 3 * PS], path)
    require_all(pulses, ["out_a", "out_b"])
    low, high = pulses
    gain = (high.dt("out") - low.dt("out")) / (high.dt("in") - low.dt("in"))

    # the sequencer's result and the chain's twist lines, read at the end of the run
    waves = edges.waves
    names = ["trim_done"] + [f"{name}{k}" for name in ("pol", "und", "twist")
                             for k in range(1, STAGES + 1)]
    waves.require(names)
    bits = {name: int(waves.final(name) > vdd / 2) for name in names}
    if not bits["trim_done"]:
        raise MeasureError(f"{path}: trim_done is low at the end of the run")
    polarities = [bits[f"pol{k}"] for k in range(1, STAGES + 1)]
    undecided = [bits[f"und{k}"] for k in range(1, STAGES + 1)]
    twists = [bits[f"twist{k}"] for k in range(1, STAGES + 1)]

    differences = differences_in_test_mode(edges)
    score = trim_misses(differences, polarities, undecided, twists)
    figures = [("gain", gain)]
    for k in range(STAGES):
        figures += [(f"test_dt_{k + 1}_ps", differences[k] / PS),
                    (f"eligible_{k + 1}", int(score.eligible[k])),
                    (f"seq_polarity_{k + 1}", polarities[k]),
                    (f"seq_undecided_{k + 1}", undecided[k]),
                    (f"twist_{k + 1}", twists[k]),
                    (f"rule_twist_{k + 1}", score.rule[k])]
    figures += [("read_misses", sum(score.read_misses)), ("twist_misses", sum(score.twist_misses)),
                ("misses", score.total)]
    return figures


def runt(run_dir, vdd):
    path = run_dir / "runt.txt"
    waves = read_waves(path)
    waves.require(["in_a", "in_b", "n0a", "n0b", "test_mode"])

    def line(name):
        return swings(waves.time, waves[name], vdd, origin=f"{path}: {name}")

    sources = {name: line(name) for name in ("in_a", "in_b")}
    for name, source in sources.items():
        if source.partial:
            raise MeasureError(f"{path}: the source line {name} has partial swings")
    widths = [width for _, width in high_times(sources["in_a"], f"{path}: in_a")]
    if not widths:
        raise MeasureError(f"{path}: no pulse on in_a")

    mode = line("test_mode")
    if len(mode.rises) != len(mode.falls) or not mode.rises:
        raise MeasureError(
            f"{path}: test_mode rises {len(mode.rises)} and falls {len(mode.falls)} times, "
            "so the run does not enter and leave test mode in pairs")

    result = count_runts({"n0a": line("n0a"), "n0b": line("n0b")}, float(np.median(widths)))
    for detail in result.details:
        print(f"runt: {detail}", file=sys.stderr)
    blocked = len(widths) - result.pulses
    if blocked <= 0:
        raise MeasureError(
            f"{path}: {result.pulses} pulses reached n0a for {len(widths)} source pulses, so test "
            "mode never held a pulse back and the run proves nothing")
    return [("runts", result.total), ("partial_swings", result.partial),
            ("short_pulses", result.short), ("unpaired_edges", result.unpaired),
            ("test_mode_entries", len(mode.rises)), ("pulses_in", len(widths)),
            ("pulses_out", result.pulses), ("pulses_blocked", blocked)]


def noise(run_dir, vdd):
    path = run_dir / "noise_tran.txt"
    columns = boundary_columns()
    edges, pulses = load(path, vdd, columns + [f"win{k}" for k in range(1, STAGES + 1)])
    expect_inputs(pulses, [-2 * PS, 2 * PS], path)
    require_all(pulses, columns)
    alphas = [fit.slope for fit in stage_fits(pulses)]
    waves, first = edges.waves, pulses[0]

    def part(name, node, rising, gain):
        edge = edge_at(waves.time, waves[node], vdd, rising, first.start, origin=f"{path}: {node}")
        spectrum_path = run_dir / f"noise_{name}.txt"
        spectrum = read_waves(spectrum_path, scale="frequency")
        # an edge only sees noise faster than its own transition
        low = 1 / (2 * math.pi * edge.transition)
        rms = band_noise(spectrum.time, spectrum["onoise_spectrum"], low, spectrum.time[-1],
                         origin=str(spectrum_path))
        return Contribution(name, rms, edge.slew, gain)

    parts = [part("edge_in", "n0a", True, 1.0)]
    ahead = 1.0
    for k, alpha in enumerate(alphas, 1):
        ahead *= alpha
        parts += [part(f"latch{k}", f"win{k}", False, ahead), part(f"out{k}", f"n{k}a", True, ahead)]
    parts.append(part("edge_out", "out_a", True, ahead))

    figures = [("jitter_in_ps", total_jitter(parts) / PS)]
    figures += [(f"jitter_{part.name}_fs", part.jitter_in / 1e-15) for part in parts]
    figures += [(f"alpha_{k}", alpha) for k, alpha in enumerate(alphas, 1)]
    return figures


BENCHES = {"sweep": sweep, "sweep_wide": sweep_wide, "power": power, "mismatch": mismatch,
           "arbiter": arbiter, "trim": trim, "runt": runt, "noise": noise, "stage1": stage1}


def check(arguments):
    if not arguments or len(arguments) > 2:
        raise MeasureError("usage: python3 -m tameas.post check FILE [VDD]")
    vdd = voltage(arguments[1], "VDD") if len(arguments) == 2 else supply()
    waves = read_waves(arguments[0])
    columns = [name for name in waves.names[1:] if not name.lower().startswith("i_")]
    edges = Edges(waves, vdd)
    pulses = pair(edges, columns)
    columns = list(pulses[0].edges)
    print(f"# {waves.path}: {len(pulses)} pulses, threshold {vdd / 2:g} V, edge times in ns")
    print(format_edge_list(pulses, columns), end="")

    stems = [stem for stem in ("in", *(f"n{k}" for k in range(STAGES + 1)), "out")
             if all(name in waves for name in line_pair(stem))]
    if stems:
        print("# dT = t(b) - t(a) in ps")
        print("# pulse " + " ".join(f"dt_{stem}" for stem in stems))
        for pulse in pulses:
            cells = []
            for stem in stems:
                try:
                    cells.append(f"{pulse.dt(stem) / PS:+.4f}")
                except MissingEdge:
                    cells.append("-")
            print(f"# {pulse.number} " + " ".join(cells))


def voltage(text, name):
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a voltage") from None
    if not vdd > 0:
        raise MeasureError(f"{name} = {text} is not a positive voltage")
    return vdd


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return voltage(text, "SIGNOFF_VDD")


def show(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else ""
    try:
        if name == "check":
            check(argv[1:])
            return 0
        if name not in BENCHES or len(argv) != 1:
            raise MeasureError(
                f"usage: python3 -m tameas.post {{{','.join(BENCHES)}}} | check FILE [VDD]")
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = BENCHES[name](Path(run_dir), supply())
    except MeasureError as error:
        print(f"post {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
