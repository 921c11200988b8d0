import numpy as np
import pytest

from conftest import NS, PS, VDD, chain_edges, drop, linear_stage, write_waves
from tameas import MeasureError
from tameas.edges import (Edges, MissingEdge, crossings, format_edge_list, line_pair,
                          read_edge_list)
from tameas.waves import read_waves

LINEAR = linear_stage([3.0, 3.0, 3.0, 3.0], [0.0, 0.0, 0.0, 0.0])


def edges_of(path):
    return Edges(read_waves(path), VDD)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 1.3, 2.0, 3.0])
    values = np.array([0.0, 0.0, 0.54, 1.8, 1.8])
    assert crossings(time, values, 0.9) == pytest.approx([1.3 + 0.7 * 0.36 / 1.26])
    assert len(crossings(time, values, 0.9, rising=False)) == 0


def test_rising_and_falling_are_kept_apart():
    time = np.arange(6.0)
    values = np.array([0, 2, 2, 0, 2, 0])
    assert list(crossings(time, values, 1.0)) == [0.5, 3.5]
    assert list(crossings(time, values, 1.0, rising=False)) == [2.5, 4.5]


def test_line_pair():
    assert line_pair("in") == ("in_a", "in_b")
    assert line_pair("n3") == ("n3a", "n3b")
    assert line_pair("out") == ("out_a", "out_b")


@pytest.mark.parametrize("dt", [+3 * PS, -3 * PS])
def test_dt_is_b_minus_a_in_both_orders(tmp_path, dt):
    path = write_waves(tmp_path / "w.txt", chain_edges([dt, dt], LINEAR))
    pulses = edges_of(path).pulses(["in_b", "out_a", "out_b"], guard=1 * NS)
    for pulse in pulses:
        assert pulse.dt("in") == pytest.approx(dt, abs=1e-18)
        assert pulse.dt("out") == pytest.approx(81 * dt, abs=1e-17)


def test_windows_follow_the_source_pulses(tmp_path):
    path = write_waves(tmp_path / "w.txt", chain_edges([0.0] * 3, LINEAR, period=20 * NS))
    default, guarded = (edges_of(path).pulses(["in_b"], guard=guard) for guard in (None, 1 * NS))
    assert [p.source for p in default] == pytest.approx([5 * NS, 25 * NS, 45 * NS], abs=1e-18)
    assert [p.start for p in default] == pytest.approx([0.0, 15 * NS, 35 * NS], abs=1e-18)
    assert [p.end for p in default[:2]] == pytest.approx([15 * NS, 35 * NS], abs=1e-18)
    assert [p.start for p in guarded] == pytest.approx([4 * NS, 24 * NS, 44 * NS], abs=1e-18)
    assert default[-1].end >= read_waves(path).time[-1]


def test_first_edge_in_the_window_is_taken(tmp_path):
    # a second, later pulse on out_a inside the same window must not replace the first
    pulses = chain_edges([2 * PS], LINEAR)
    path = tmp_path / "w.txt"
    glitch = dict(pulses[0], out_a=pulses[0]["out_a"] + 15 * NS)
    falls = [{name: t + 1 * NS for name, t in edges.items()} for edges in (pulses[0], glitch)]
    write_waves(path, [pulses[0], glitch], falls=falls)
    waves = read_waves(path)
    assert len(crossings(waves.time, waves["out_a"], VDD / 2)) == 2
    pulse, = Edges(waves, VDD).pulses(["out_a"], guard=1 * NS)
    assert pulse.time("out_a") == pytest.approx(pulses[0]["out_a"], abs=1e-18)


def test_edge_before_the_window_belongs_to_the_previous_pulse(tmp_path):
    # in_b leads in_a by 10 ps, so it must still fall in its own pulse's window
    path = write_waves(tmp_path / "w.txt", chain_edges([-10 * PS] * 3, LINEAR))
    for pulse in edges_of(path).pulses(["in_b"], guard=1 * NS):
        assert pulse.dt("in") == pytest.approx(-10 * PS, abs=1e-18)


def test_missing_edge_fails_its_pulse_and_shifts_no_other(tmp_path):
    dts = [-4 * PS, -2 * PS, 0.0, 2 * PS, 4 * PS]
    full = chain_edges(dts, LINEAR)
    path = write_waves(tmp_path / "w.txt", drop(full, 3, "n2b"))
    pulses = edges_of(path).pulses(["n1a", "n1b", "n2a", "n2b"], guard=1 * NS)
    assert len(pulses) == 5
    with pytest.raises(MissingEdge, match=r"w\.txt: pulse 3 at 55\.000 ns: no rising edge on n2b"):
        pulses[2].dt("n2")
    assert not pulses[2].has("n2b") and pulses[2].has("n2a")
    for pulse, dt in zip(pulses, dts):
        if pulse.number != 3:
            assert pulse.dt("n2") == pytest.approx(9 * dt, abs=1e-17)


def test_span_keeps_a_late_edge_out(tmp_path):
    pulses = chain_edges([0.0, 0.0], LINEAR)
    late = [pulses[0], dict(pulses[1])]
    late[1]["out_b"] += 8 * NS
    path = write_waves(tmp_path / "w.txt", late)
    edges = edges_of(path)
    assert edges.pulses(["out_b"], guard=1 * NS)[1].has("out_b")
    assert not edges.pulses(["out_b"], guard=1 * NS, span=10 * NS)[1].has("out_b")


def test_fall_after_the_rise(tmp_path):
    pulses = chain_edges([1 * PS], LINEAR)
    falls = [{name: t + 7 * NS for name, t in pulses[0].items()}]
    path = write_waves(tmp_path / "w.txt", pulses, falls=falls)
    edges = edges_of(path)
    pulse, = edges.pulses(["n2a"], guard=1 * NS)
    assert edges.fall_after(pulse, "n2a") - pulse.time("n2a") == pytest.approx(7 * NS, abs=1e-18)


def test_fall_outside_the_window_is_missing(tmp_path):
    pulses = chain_edges([1 * PS], LINEAR)
    falls = [{name: t + 7 * NS for name, t in pulses[0].items()}]
    path = write_waves(tmp_path / "w.txt", pulses, falls=falls)
    edges = edges_of(path)
    pulse, = edges.pulses(["n2a"], guard=1 * NS, span=5 * NS)
    with pytest.raises(MissingEdge, match="no falling edge on n2a"):
        edges.fall_after(pulse, "n2a")


def test_no_source_pulse_fails(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("time in_a in_b\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(MeasureError, match=r"flat\.txt: no rising edge on in_a"):
        edges_of(path).pulses(["in_b"])


def test_guard_must_be_shorter_than_the_gap(tmp_path):
    path = write_waves(tmp_path / "w.txt", chain_edges([0.0, 0.0], LINEAR, period=10 * NS))
    with pytest.raises(MeasureError, match="guard"):
        edges_of(path).pulses(["in_b"], guard=10 * NS)


def test_supply_must_be_positive(tmp_path):
    path = write_waves(tmp_path / "w.txt", chain_edges([0.0], LINEAR))
    with pytest.raises(MeasureError, match="not a positive voltage"):
        Edges(read_waves(path), 0.0)


def test_edge_list_round_trip(tmp_path):
    path = write_waves(tmp_path / "w.txt", drop(chain_edges([-1 * PS, 1 * PS], LINEAR), 2, "out_a"))
    pulses = edges_of(path).pulses(["in_b", "out_a", "out_b"], guard=1 * NS)
    listed = tmp_path / "edges.txt"
    listed.write_text("# edges\n" + format_edge_list(pulses, ["in_a", "in_b", "out_a", "out_b"]))
    again = read_edge_list(listed)
    assert [p.number for p in again] == [1, 2]
    assert again[0].dt("out") == pytest.approx(pulses[0].dt("out"), abs=1e-16)
    assert not again[1].has("out_a")


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("in_a in_b\n1 2\n", "no header"),
    ("pulse in_a in_b\n1 5.0\n", "line 2 has 2 fields"),
    ("pulse in_a in_b\n1 5.0 five\n", "line 2 is not a row"),
    ("pulse in_a in_b\n1 - 5.0\n", "line 2 has no in_a edge"),
    ("pulse in_a in_b\n", "no pulses"),
])
def test_garbled_edge_list_fails(tmp_path, text, message):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_edge_list(path)
