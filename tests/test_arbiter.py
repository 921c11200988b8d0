import random

import pytest

from conftest import NS, PS, VDD, line, write_columns
from tameas import MeasureError
from tameas.arbiter import Step, read_steps, switching_point
from tameas.edges import Edges, MissingEdge
from tameas.waves import read_waves

SLOT = 4 * NS
HIGH = 2 * NS
START = 1 * NS


def staircase(tmp_path, dts, offset, name="stair.txt", undecided=(), both=(), lose_b=None):
    """Waves of an arbiter copy with the given offset over a staircase of input differences."""
    rises_a, falls_a, rises_b, falls_b = [], [], [], []
    won_a, won_b = ([], []), ([], [])
    for j, dt in enumerate(dts):
        t = START + j * SLOT
        rises_a.append(t)
        falls_a.append(t + HIGH)
        if j != lose_b:
            rises_b.append(t + dt)
            falls_b.append(t + dt + HIGH)
        winners = [] if j in undecided else [won_a, won_b] if j in both else \
            [won_a] if dt > offset else [won_b]
        for won in winners:
            won[0].append(t + 0.5 * NS)
            won[1].append(t + 2.3 * NS)
    columns = {"copy1a": line(rises_a, falls_a), "copy1b": line(rises_b, falls_b),
               "copy1_af": line(*won_a), "copy1_bf": line(*won_b)}
    path = write_columns(tmp_path / name, START + len(dts) * SLOT, columns)
    return Edges(read_waves(path), VDD)


def steps_of(edges):
    return read_steps(edges, "copy1a", "copy1b", "copy1_af", "copy1_bf")


RAMP = [(-1.0 + 0.2 * j) * PS for j in range(11)]


@pytest.mark.parametrize("offset, expected", [(0.37 * PS, 0.3 * PS), (-0.45 * PS, -0.5 * PS)])
def test_switching_point_between_last_b_and_first_a(tmp_path, offset, expected):
    steps = steps_of(staircase(tmp_path, RAMP, offset))
    assert [step.dt for step in steps] == pytest.approx(RAMP, abs=1e-17)
    switch = switching_point(steps)
    assert switch.offset == pytest.approx(expected, abs=1e-16)
    assert switch.resolution == pytest.approx(0.2 * PS, abs=1e-16)


def test_order_of_the_steps_does_not_matter():
    steps = [Step(dt * PS, "a" if dt > 0.3 else "b") for dt in (-1, -0.5, 0, 0.2, 0.4, 1)]
    shuffled = steps[:]
    random.Random(3).shuffle(shuffled)
    for order in (steps, steps[::-1], shuffled):
        assert switching_point(order).offset == pytest.approx(0.3 * PS, abs=1e-18)


def test_finer_staircases_narrow_the_bracket(tmp_path):
    offset = 0.123 * PS
    coarse = steps_of(staircase(tmp_path, RAMP, offset, "coarse.txt"))
    fine = steps_of(staircase(tmp_path, [(0.1 + 0.01 * j) * PS for j in range(5)], offset,
                              "fine.txt"))
    switch = switching_point(coarse + fine)
    assert switch.offset == pytest.approx(0.125 * PS, abs=1e-16)
    assert switch.resolution == pytest.approx(0.01 * PS, abs=1e-16)


def test_undecided_and_double_reads_are_left_out(tmp_path):
    steps = steps_of(staircase(tmp_path, RAMP, 0.37 * PS, undecided=(7,), both=(8,)))
    assert [step.decision for step in steps][6:9] == ["b", None, None]
    assert switching_point(steps).offset == pytest.approx(0.5 * PS, abs=1e-16)


@pytest.mark.parametrize("offset, seen", [(-2 * PS, "a"), (2 * PS, "b")])
def test_staircase_that_misses_the_switch_fails(tmp_path, offset, seen):
    steps = steps_of(staircase(tmp_path, RAMP, offset))
    with pytest.raises(MeasureError, match=f"is {seen}, so the search misses"):
        switching_point(steps, "copy 1")


def test_decisions_that_switch_back_fail():
    steps = [Step(-1 * PS, "b"), Step(0, "a"), Step(1 * PS, "b"), Step(2 * PS, "a")]
    with pytest.raises(MeasureError, match="do not switch once"):
        switching_point(steps)


def test_lost_input_edge_fails(tmp_path):
    edges = staircase(tmp_path, RAMP, 0.0, lose_b=4)
    with pytest.raises(MissingEdge, match="no rising edge on copy1b"):
        steps_of(edges)
