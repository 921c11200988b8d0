import sys

from .. import MeasureError
from ..stages import stage_fit
from .common import PS, expect_inputs, load, main, require_all

STAGE1_POINTS = [-4 * PS, -2 * PS, 0.0, 2 * PS, 4 * PS]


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


if __name__ == "__main__":
    sys.exit(main("stage1", stage1))
