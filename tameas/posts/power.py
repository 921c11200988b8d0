import math
import sys

from .. import MeasureError
from ..edges import MissingEdge, Pulse
from ..fit import fit_error_pct
from ..stages import STAGES, boundary_columns, width_ratio
from .common import PS, expect_inputs, load, main, note


# the deck's order of dTin: each pulse changes sign and size, and 0 ps follows races of both signs
ORDER = [value * PS for value in (0, 5, -5, 0, 4, -4, 0, 3, -3, 2, 0, -2, 1, -1)]


def memory_pct(pulses, gain):
    """Largest spread of the output between pulses of equal dTin after races of opposite sign.

    The first pulse follows the idle time, not a race, and a 0 ps race has no sign, so the
    pulses after them are left out. In % of full scale.
    """
    after = {}
    for previous, pulse in zip(pulses, pulses[1:]):
        if abs(previous.dt("in")) < PS / 2:
            continue
        nominal = round(pulse.dt("in") / PS)
        sign = 1 if previous.dt("in") > 0 else -1
        after.setdefault(nominal, {}).setdefault(sign, []).append(pulse.dt("out"))
    spreads = [abs(high - low) for signs in after.values() if len(signs) == 2
               for high in signs[1] for low in signs[-1]]
    if not spreads:
        raise MeasureError("no dTin follows races of both signs")
    return max(spreads) / (gain * 5 * PS) * 100


def power(run_dir, vdd):
    path = run_dir / "power.txt"
    columns = boundary_columns()
    edges, windowed = load(path, vdd, columns + ["i_vdda", "i_vddd"])
    expect_inputs(windowed, ORDER, path)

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

    # a chain that lost or reordered an edge draws less than one at the rate, so its power
    # is printed as nan and fails while the bench still reports its edges
    power_mw = vdd * current * 1e3
    complete = bool(ordered) and out == len(pulses)
    if not complete:
        note(f"{path}: {len(pulses) - out} of {len(pulses)} output edges missing or out of order, "
             f"so no power figure (the supplies averaged {power_mw:.4g} mW)")
        power_mw = math.nan

    # the first pulse after the idle time starts from fully reset latches, so the steady
    # transfer is fitted without it and its own deviation is printed apart
    gain = error = first = memory = math.nan
    if complete:
        steady = ordered[1:]
        line, error = fit_error_pct([p.dt("in") for p in steady], [p.dt("out") for p in steady],
                                    5 * PS)
        gain = line.slope
        head = ordered[0]
        first = (head.dt("out") - line.slope * head.dt("in") - line.intercept) / (gain * 5 * PS) * 100
        memory = memory_pct(ordered, gain)
    return [
        ("power_mw", power_mw),
        ("edges_out", out),
        ("edges_missing", len(pulses) - out),
        ("width_ratio_min", min(ratios) if ratios else math.nan),
        ("edges_complete", int(complete)),
        ("gain_steady", gain),
        ("fit_error_steady_pct", error),
        ("first_pulse_error_pct", first),
        ("memory_pct", memory),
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
