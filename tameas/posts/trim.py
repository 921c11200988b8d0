import sys

from .. import MeasureError
from ..stages import STAGES, differences_in_test_mode, trim_misses
from .common import PS, expect_inputs, load, main, require_all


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


if __name__ == "__main__":
    sys.exit(main("trim", trim))
