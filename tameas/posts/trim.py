import sys

from .. import MeasureError
from ..edges import Edges
from ..stages import STAGES, boundary_columns, differences_in_test_mode, trim_misses
from ..waves import read_waves
from .common import PS, expect_inputs, load, main, require_all

TWISTS = [f"twist{k}" for k in range(1, STAGES + 1)]

# a twist line held by the bench's series source sits this close to its rail
RAIL_SHARE = 0.1


def held_twists(waves, twists, vdd, path):
    """Check that each twist line stayed at the rail of its trimmed bit for the whole run."""
    for name, bit in zip(TWISTS, twists):
        values = waves[name]
        target = vdd * bit
        worst = max(abs(float(values.max()) - target), abs(float(values.min()) - target))
        if worst > RAIL_SHARE * vdd:
            raise MeasureError(f"{path}: {name} strays {worst:.3f} V from the trimmed level "
                               f"{target:.2f} V, so the twists did not hold")


def stage_signs(pulses):
    """Sign of each stage's gain from the two pulses: its dT change over its input's."""
    low, high = pulses
    stems = [f"n{k}" for k in range(STAGES + 1)]
    signs = []
    for before, after in zip(stems, stems[1:]):
        change_in = high.dt(before) - low.dt(before)
        change_out = high.dt(after) - low.dt(after)
        signs.append(1 if change_in * change_out > 0 else -1)
    return signs


def trim(run_dir, vdd):
    # the procedure: the sequencer's result and the chain's twist lines as the trim ends
    path = run_dir / "trim.txt"
    waves = read_waves(path)
    names = ["trim_done"] + [f"{name}{k}" for name in ("pol", "und", "twist")
                             for k in range(1, STAGES + 1)]
    waves.require(names)
    bits = {name: int(waves.final(name) > vdd / 2) for name in names}
    if not bits["trim_done"]:
        raise MeasureError(f"{path}: trim_done is low at the end of the run")
    polarities = [bits[f"pol{k}"] for k in range(1, STAGES + 1)]
    undecided = [bits[f"und{k}"] for k in range(1, STAGES + 1)]
    twists = [bits[name] for name in TWISTS]
    differences = differences_in_test_mode(Edges(waves, vdd))
    score = trim_misses(differences, polarities, undecided, twists)

    # the two pulses with the trimmed twists: gain, offset and each stage's sign
    gain_path = run_dir / "trim_gain.txt"
    columns = boundary_columns()
    edges, pulses = load(gain_path, vdd, columns + TWISTS)
    expect_inputs(pulses, [-3 * PS, 3 * PS], gain_path)
    require_all(pulses, columns)
    held_twists(edges.waves, twists, vdd, gain_path)
    low, high = pulses
    gain = (high.dt("out") - low.dt("out")) / (high.dt("in") - low.dt("in"))
    offset = high.dt("out") - gain * high.dt("in")
    signs = stage_signs(pulses)
    sign_misses = [int(sign != (-1) ** twist) for sign, twist in zip(signs, twists)]

    # one 0 ps pulse untwisted
    plain_path = run_dir / "trim_untwisted.txt"
    plain_edges, plain = load(plain_path, vdd, ["in_a", "in_b", "out_a", "out_b"] + TWISTS)
    expect_inputs(plain, [0.0], plain_path)
    require_all(plain, ["out_a", "out_b"])
    held_twists(plain_edges.waves, [0] * STAGES, vdd, plain_path)
    untwisted = plain[0].dt("out") - gain * plain[0].dt("in")

    figures = [("gain", gain), ("offset_out_after_ps", offset / PS),
               ("offset_out_untwisted_ps", untwisted / PS)]
    for k in range(STAGES):
        figures += [(f"test_dt_{k + 1}_ps", differences[k] / PS),
                    (f"eligible_{k + 1}", int(score.eligible[k])),
                    (f"seq_polarity_{k + 1}", polarities[k]),
                    (f"seq_undecided_{k + 1}", undecided[k]),
                    (f"twist_{k + 1}", twists[k]),
                    (f"rule_twist_{k + 1}", score.rule[k]),
                    (f"stage_sign_{k + 1}", signs[k])]
    figures += [("read_misses", sum(score.read_misses)), ("twist_misses", sum(score.twist_misses)),
                ("sign_misses", sum(sign_misses)), ("misses", score.total + sum(sign_misses))]
    return figures


if __name__ == "__main__":
    sys.exit(main("trim", trim))
