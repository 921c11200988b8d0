import re
import sys

from .. import MeasureError
from ..edges import Edges
from ..model import build_model, run_model
from ..stages import (STAGES, boundary_columns, chain_fit, core_columns, crossbar_skew,
                      differences_in_test_mode, polarity_score, read_arbiters, stage_fits,
                      twist_rule)
from ..waves import read_waves
from .common import PS, expect_inputs, load, main, require_all


def applied_twists(run_dir):
    """Twists that the deck applied, from its twist_applied_k lines in run.log."""
    log = run_dir / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no log, so the twists that the deck applied are unknown")
    found = re.findall(r"^\s*twist_applied_(\d+)\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    applied = {}
    for k, value in found:
        try:
            applied[int(k)] = round(float(value))
        except (ValueError, OverflowError):
            raise MeasureError(f"{log}: twist_applied_{k} = {value!r} is not a finite number") from None
    missing = [f"twist_applied_{k}" for k in range(1, STAGES + 1) if k not in applied]
    if missing:
        raise MeasureError(f"{log}: no line for {', '.join(missing)}, so the twists that the "
                           "deck applied are unknown")
    return applied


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
    for k, twist in enumerate(twists, 1):
        if applied[k] != twist:
            raise MeasureError(f"{run_dir / 'run.log'}: the deck applied twist_{k} = {applied[k]}, "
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
        ("offset_in_after_sq_ps2", (after / gain) ** 2),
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
            (f"test_difference_sq_{k}_ps2", ((test_beta - fit.intercept) / PS) ** 2),
            (f"read_{k}", read.code),
            (f"twist_{k}", twist),
            (f"straight_skew_{k}_ps", crossbar_skew(untwisted[1], k) / PS),
            (f"crossed_skew_{k}_ps", crossbar_skew(crossed[0], k, crossed=True) / PS),
        ]

    # the real-number model on this sample's own stages: the rule on the exact beta signs
    # against the smallest offset of every pattern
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


if __name__ == "__main__":
    sys.exit(main("mismatch", mismatch))
