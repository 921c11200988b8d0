import sys

import numpy as np

from .. import MeasureError
from ..edges import crossings
from ..waves import read_waves
from .common import main

# an inputs_low edge belongs to the input activity that starts up to this much before it
REACH = 3e-9


def activity(time, a, b, level):
    """Start and end of every stretch in which at least one input is above the level."""
    busy = (np.asarray(a) > level) | (np.asarray(b) > level)
    starts = crossings(time, busy.astype(float), 0.5, rising=True)
    ends = crossings(time, busy.astype(float), 0.5, rising=False)
    if len(starts) != len(ends) or np.any(ends < starts):
        raise MeasureError("input activity does not end before the run does")
    return list(zip(starts, ends))


def quiet(run_dir, vdd):
    path = run_dir / "quiet.txt"
    waves = read_waves(path)
    waves.require(["in_a", "in_b", "inputs_low"])
    time = waves.time
    groups = activity(time, waves["in_a"], waves["in_b"], vdd / 2)
    if not groups:
        raise MeasureError(f"{path}: no input pulse")

    falls = list(crossings(time, waves["inputs_low"], vdd / 2, rising=False))
    rises = list(crossings(time, waves["inputs_low"], vdd / 2, rising=True))
    if waves["inputs_low"][0] < vdd / 2:
        raise MeasureError(f"{path}: inputs_low starts low with both inputs low")

    misses = 0
    fall_delays, rise_delays = [], []
    for start, end in groups:
        own_falls = [t for t in falls if start <= t < start + REACH]
        own_rises = [t for t in rises if end <= t < end + REACH]
        if len(own_falls) != 1 or len(own_rises) != 1:
            misses += 1
            continue
        fall_delays.append(own_falls[0] - start)
        rise_delays.append(own_rises[0] - end)
        falls.remove(own_falls[0])
        rises.remove(own_rises[0])

    # any edge left over moved while the inputs did not
    misses += len(falls) + len(rises)
    return [
        ("quiet_groups", len(groups)),
        ("quiet_misses", misses),
        ("quiet_fall_delay_ns", max(fall_delays) * 1e9 if fall_delays else float("nan")),
        ("quiet_rise_delay_ns", max(rise_delays) * 1e9 if rise_delays else float("nan")),
    ]


if __name__ == "__main__":
    sys.exit(main("quiet", quiet))
