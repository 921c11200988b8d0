import sys

import numpy as np

from .. import MeasureError
from ..runt import count_runts, high_times, swings
from ..waves import read_waves
from .common import main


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


if __name__ == "__main__":
    sys.exit(main("runt", runt))
