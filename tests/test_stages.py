import itertools

import numpy as np
import pytest

from conftest import NS, PS, VDD, chain_edges, line, linear_stage, ln_stage, write_columns
from tameas import MeasureError
from tameas.edges import Edges, Pulse
from tameas.fit import line_fit
from tameas.stages import (Read, boundary_columns, cascade, chain_fit, crossbar_skew,
                           input_range, polarity_score, read_arbiters, resolve_latency,
                           stage_fits, differences_in_test_mode, trim_misses, twist_rule)
from tameas.waves import Waves, read_waves

ALPHA = 3.16
OFFSETS = [30 * PS, 96 * PS, 300 * PS, 800 * PS]
TAUS = [ALPHA * toff / 2 for toff in OFFSETS]
SWEEP = [j * PS for j in range(-5, 6)]


def pulses_of(edge_lists):
    return [Pulse(j, edges["in_a"], edges=edges, origin="synthetic")
            for j, edges in enumerate(edge_lists, 1)]


def test_boundary_columns():
    assert boundary_columns() == ["in_a", "in_b", "n0a", "n0b", "n1a", "n1b", "n2a", "n2b",
                                  "n3a", "n3b", "n4a", "n4b", "out_a", "out_b"]


def test_linear_chain_gives_back_its_alpha_and_beta():
    alphas, betas = [3.3, 2.9, 3.1, 3.5], [0.5 * PS, -2 * PS, 7 * PS, -20 * PS]
    pulses = pulses_of(chain_edges([-2 * PS, 0.0, 2 * PS], linear_stage(alphas, betas)))
    for fit, alpha, beta in zip(stage_fits(pulses), alphas, betas):
        assert fit.slope == pytest.approx(alpha, rel=1e-9)
        assert fit.intercept == pytest.approx(beta, abs=1e-18)
    expected = cascade(alphas, betas, [0] * 4, 0.0)
    chain = chain_fit(pulses)
    assert chain.slope == pytest.approx(np.prod(alphas), rel=1e-9)
    assert chain.intercept == pytest.approx(expected, abs=1e-16)


def test_ln_chain_extraction_has_a_known_answer():
    betas = [0.3 * PS, -1 * PS, 3 * PS, -10 * PS]
    law = ln_stage(TAUS, OFFSETS, betas)
    pulses = pulses_of(chain_edges(SWEEP, law))
    fits = stage_fits(pulses)

    # stage 1 sees the symmetric sweep, and the characteristic is odd
    x = np.array(SWEEP)
    f = TAUS[0] * np.log((OFFSETS[0] + x) / (OFFSETS[0] - x))
    assert fits[0].slope == pytest.approx(np.sum(x * f) / np.sum(x * x), rel=1e-7)
    assert fits[0].intercept == pytest.approx(betas[0], abs=1e-17)

    # later stages against an independent fit of the law on their own inputs
    for k in range(2, 5):
        inputs = [p.dt(f"n{k - 1}") for p in pulses]
        outputs = [law(k, dt) for dt in inputs]
        slope, intercept = np.polyfit(inputs, outputs, 1)
        assert fits[k - 1].slope == pytest.approx(slope, rel=1e-7)
        assert fits[k - 1].intercept == pytest.approx(intercept, abs=1e-16)

    # ranges grow by the product of the gains ahead
    assert input_range(pulses, 1) == pytest.approx(5 * PS, abs=1e-18)
    assert input_range(pulses, 2) == pytest.approx(
        max(abs(law(1, dt)) for dt in (-5 * PS, 5 * PS)), rel=1e-9)


def test_least_squares_alphas_cascade_to_the_chain_gain():
    pulses = pulses_of(chain_edges(SWEEP, ln_stage(TAUS, OFFSETS, [0.0] * 4)))
    chain = chain_fit(pulses).slope
    product = np.prod([fit.slope for fit in stage_fits(pulses)])
    assert product == pytest.approx(chain, rel=1e-3)
    assert abs(ALPHA**4 / chain - 1) > 0.02


def test_three_stage_example():
    alphas, betas = [3, 3, 3], [1, 10, 100]
    patterns = {(0, 0): 139, (1, 0): 121, (0, 1): 61, (1, 1): 79}
    for (twist2, twist3), offset in patterns.items():
        assert cascade(alphas, betas, [0, twist2, twist3]) == pytest.approx(offset)

    twists = twist_rule([beta > 0 for beta in betas])
    assert twists == [0, 1, 1]
    assert cascade(alphas, betas, twists) == pytest.approx(79)


@pytest.mark.parametrize("polarities", list(itertools.product([0, 1], repeat=4)))
def test_rule_alternates_offsets_and_keeps_the_gain_positive(polarities):
    alphas = [3.0, 3.2, 2.9, 3.4]
    betas = [(1 if p else -1) * size for p, size in zip(polarities, [1.0, 2.0, 5.0, 12.0])]
    twists = twist_rule(polarities)
    assert sum(twists) % 2 == 0
    signs = [-1 if twist else 1 for twist in twists]
    assert np.prod([s * a for s, a in zip(signs, alphas)]) > 0

    # output-referred share of each stage: beta_k times the signed gains after it
    shares = [betas[k] * np.prod([signs[j] * alphas[j] for j in range(k + 1, 4)])
              for k in range(4)]
    assert all(a * b < 0 for a, b in zip(shares, shares[1:]))
    assert cascade(alphas, betas, twists) == pytest.approx(sum(shares))


def test_rule_examples():
    assert twist_rule([0, 0, 0, 0]) == [1, 1, 1, 1]
    assert twist_rule([1, 0, 1, 0]) == [0, 0, 0, 0]
    assert twist_rule([1, 1, 0, 0]) == [0, 1, 0, 1]


@pytest.mark.parametrize("lead", ["a", "b"])
def test_resolve_latency_uses_later_input_and_earlier_output(lead):
    sign = 1 if lead == "a" else -1
    edges = {"n1a": 10 * NS, "n1b": 10 * NS + sign * 20 * PS,
             "n2a": 10.5 * NS, "n2b": 10.5 * NS + sign * 60 * PS}
    if lead == "b":
        edges["n2a"], edges["n2b"] = edges["n2a"] + 120 * PS, edges["n2b"] + 120 * PS
    pulse = Pulse(1, 10 * NS, edges=edges)
    later_input = max(edges["n1a"], edges["n1b"])
    earlier_output = min(edges["n2a"], edges["n2b"])
    assert resolve_latency(pulse, 2) == pytest.approx(earlier_output - later_input, abs=1e-18)
    assert resolve_latency(pulse, 2) == pytest.approx(0.48 * NS if lead == "a" else 0.56 * NS,
                                                      abs=1e-18)


def test_output_before_input_fails():
    pulse = Pulse(4, 0.0, edges={"n0a": 1 * NS, "n0b": 1 * NS, "n1a": 0.9 * NS, "n1b": 1.2 * NS},
                  origin="sweep.txt")
    with pytest.raises(MeasureError, match="sweep.txt: pulse 4 .* stage 1 output edge comes"):
        resolve_latency(pulse, 1)


def arbiter_waves(finals, earlier=None):
    names = ["time"] + [f"{side}f{k}" for side in "ab" for k in range(1, 5)]
    last = [1e-6] + [1.8 if bit else 0.0 for bit in finals]
    first = [0.0] + [1.8 if bit else 0.0 for bit in (earlier or [0] * 8)]
    return Waves("mm_test.txt", names, np.array([first, last]))


def test_arbiter_reads_at_the_end_of_the_run():
    # af: 1 0 0 1, bf: 0 1 0 1, and stage 2's af was high earlier only
    waves = arbiter_waves([1, 0, 0, 1, 0, 1, 0, 1], earlier=[0, 1, 0, 0, 1, 0, 0, 0])
    reads = read_arbiters(waves, 1.8)
    assert [r.code for r in reads] == [1, 0, -1, -1]
    assert [r.polarity for r in reads] == [1, 0, 0, 0]
    assert [r.undecided for r in reads] == [False, False, True, True]


def test_arbiter_column_missing_fails():
    waves = Waves("mm_test.txt", ["time", "af1"], np.array([[0.0, 0.0], [1.0, 1.8]]))
    with pytest.raises(MeasureError, match="mm_test.txt: no column bf1"):
        read_arbiters(waves, 1.8)


def test_polarity_score():
    a_first, b_first, neither = Read(True, False), Read(False, True), Read(False, False)
    betas = [+6 * PS, -9 * PS, +3 * PS, -30 * PS]

    right = polarity_score(betas, [a_first, b_first, a_first, b_first])
    assert right == (3, 3, 0, pytest.approx(3 - 0.95 * 3))

    swapped = polarity_score(betas, [b_first, a_first, b_first, a_first])
    assert swapped[:3] == (3, 0, 4)

    # an undecided eligible stage never matches, even where its 0 agrees with beta < 0
    undecided = polarity_score(betas, [a_first, neither, neither, b_first])
    assert undecided[:3] == (3, 2, 2)
    assert undecided.margin == pytest.approx(2 - 0.95 * 3)


def test_eligibility_is_strictly_above_four_ps():
    read = Read(True, False)
    assert polarity_score([4 * PS, 4.01 * PS, -4.01 * PS, 0.0], [read] * 4)[:2] == (2, 1)


# test mode and trim

def mode_waves(tmp_path, differences, lost=None):
    """Normal pulses before the test edge, then each stage's own edges at the test edge."""
    edge_at = 80 * NS
    columns = {"test_edge": line([edge_at], [edge_at + 40 * NS])}
    for k, dt in enumerate(differences, 1):
        early = [5 * NS + k * NS, 30 * NS + k * NS]
        out = edge_at + k * 0.5 * NS
        a = early + ([] if lost == f"n{k}a" else [out])
        b = [t + 7 * PS for t in early] + ([] if lost == f"n{k}b" else [out + dt])
        columns[f"xchain.n{k}a"] = line(a, [t + 10 * NS for t in a])
        columns[f"xchain.n{k}b"] = line(b, [t + 10 * NS for t in b])
    path = write_columns(tmp_path / "mm_test.txt", 130 * NS, columns)
    return Edges(read_waves(path), VDD)


def test_differences_in_test_mode_come_from_the_test_edge(tmp_path):
    wanted = [0.8 * PS, -6 * PS, 21 * PS, -4.5 * PS]
    found = differences_in_test_mode(mode_waves(tmp_path, wanted))
    assert found == pytest.approx(wanted, abs=1e-16)


def test_mode_edge_missing_fails(tmp_path):
    edges = mode_waves(tmp_path, [1 * PS] * 4, lost="n3b")
    with pytest.raises(MeasureError, match="no rising edge on n3b while the first test edge"):
        differences_in_test_mode(edges)


def test_mode_without_a_test_edge_fails(tmp_path):
    path = write_columns(tmp_path / "mm_test.txt", 10 * NS, {"test_edge": line([])})
    with pytest.raises(MeasureError, match="no rising edge on test_edge"):
        differences_in_test_mode(Edges(read_waves(path), VDD))


def test_trim_misses_counts_wrong_and_undecided_eligible_stages():
    differences = [5 * PS, -5 * PS, 3.9 * PS, -30 * PS]
    polarities = [1, 1, 0, 0]
    rule = twist_rule(polarities)
    score = trim_misses(differences, polarities, [0, 0, 0, 1], rule)
    assert score.eligible == [True, True, False, True]
    assert score.read_misses == [0, 1, 0, 1]
    assert score.twist_misses == [0, 0, 0, 0]
    assert score.total == 2


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_misses_read_against_the_sign(sign):
    differences = [sign * 10 * PS] * 4
    right = [int(sign > 0)] * 4
    wrong = [1 - p for p in right]
    assert trim_misses(differences, right, [0] * 4, twist_rule(right)).total == 0
    assert sum(trim_misses(differences, wrong, [0] * 4, twist_rule(wrong)).read_misses) == 4


def test_trim_misses_counts_twist_lines_against_the_sequencer_bits():
    polarities = [1, 1, 0, 0]
    rule = twist_rule(polarities)
    assert rule == [0, 1, 0, 1]
    swapped = [rule[0], rule[2], rule[1], rule[3]]
    score = trim_misses([0.0] * 4, polarities, [1] * 4, swapped)
    assert score.twist_misses == [0, 1, 1, 0]
    assert score.read_misses == [0] * 4 and score.total == 2


def test_trim_misses_needs_four_of_each():
    with pytest.raises(ValueError):
        trim_misses([0.0] * 3, [0] * 4, [0] * 4, [0] * 4)


@pytest.mark.parametrize("crossed", [False, True])
def test_crossbar_skew(crossed):
    ahead = 3 * PS
    core = (-ahead if crossed else ahead) + 0.25 * PS
    edges = {"n1a": 10 * NS, "n1b": 10 * NS + ahead,
             "xchain.xs2.core_a": 10.1 * NS, "xchain.xs2.core_b": 10.1 * NS + core}
    pulse = Pulse(1, 10 * NS, edges=edges)
    assert crossbar_skew(pulse, 2, crossed=crossed) == pytest.approx(0.25 * PS, abs=1e-18)
    assert crossbar_skew(pulse, 2, crossed=not crossed) == pytest.approx(
        0.25 * PS + (2 * ahead if not crossed else -2 * ahead), abs=1e-18)
