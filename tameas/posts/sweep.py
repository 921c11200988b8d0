import sys

from ..fit import fit_error_pct
from ..stages import boundary_columns, input_range, stage_fits, width_ratio
from .common import PS, expect_inputs, load, main, require_all

# the deck's order of dTin, which changes sign and size from each pulse to the next
ORDER = [value * PS for value in (0, 5, -5, 4, -4, 3, -3, 2, -2, 1, -1)]


def sweep(run_dir, vdd):
    path = run_dir / "sweep.txt"
    columns = boundary_columns()
    edges, pulses = load(path, vdd, columns)
    expect_inputs(pulses, ORDER, path)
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


if __name__ == "__main__":
    sys.exit(main("sweep", sweep))
