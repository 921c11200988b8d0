import math
import sys

from .. import MeasureError
from ..fit import fit_error_pct
from ..stages import chain_fit
from .common import PS, expect_inputs, load, main

# a point stepped to exactly +-5 ps can measure a little beyond it at the pins
INNER_LIMIT = 5.25 * PS

# the deck's order of dTin, which changes sign and size from each pulse to the next
ORDER = [value * PS for value in (0, 10, -10, 8, -8, 6, -6, 4, -4, 2, -2)]


def sweep_wide(run_dir, vdd):
    path = run_dir / "sweep_wide.txt"
    _, pulses = load(path, vdd, ["in_a", "in_b", "out_a", "out_b"])
    expect_inputs(pulses, ORDER, path)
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


if __name__ == "__main__":
    sys.exit(main("sweep_wide", sweep_wide))
