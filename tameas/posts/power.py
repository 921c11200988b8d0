import math
import sys

from .. import MeasureError
from ..edges import MissingEdge, Pulse
from ..fit import fit_error_pct
from ..stages import STAGES, boundary_columns, width_ratio
from .common import PS, load, main, note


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


if __name__ == "__main__":
    sys.exit(main("power", power))
