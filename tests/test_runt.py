import numpy as np
import pytest

from conftest import EDGE, NS, VDD, line
from tameas import MeasureError
from tameas.runt import Swings, count_runts, high_times, swings

TIME = np.arange(0.0, 60 * NS, 5e-12)


def shape(points):
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def test_clean_pulse_gives_one_rise_and_one_fall():
    found = swings(TIME, line([10 * NS], [15 * NS])(TIME), VDD)
    assert found.rises == pytest.approx([10 * NS], abs=1e-15)
    assert found.falls == pytest.approx([15 * NS], abs=1e-15)
    assert found.partial == []


@pytest.mark.parametrize("peak", [0.5, 1.2, 1.55])
def test_bump_short_of_the_high_band_is_partial(peak):
    wave = shape([(0, 0), (10 * NS, 0), (10.2 * NS, peak), (10.4 * NS, 0), (60 * NS, 0)])
    found = swings(TIME, wave, VDD)
    assert found.rises == [] and found.falls == []
    assert found.partial == pytest.approx([10 * NS], abs=0.1 * NS)


def test_dip_from_high_is_partial():
    wave = shape([(0, 0), (10 * NS, 0), (10.03 * NS, VDD), (20 * NS, VDD), (20.2 * NS, 0.6),
                  (20.4 * NS, VDD), (30 * NS, VDD), (30.03 * NS, 0), (60 * NS, 0)])
    found = swings(TIME, wave, VDD)
    assert len(found.rises) == 1 and len(found.falls) == 1
    assert found.partial == pytest.approx([20 * NS], abs=0.1 * NS)


def test_edge_that_turns_back_across_half_supply_is_partial():
    wave = shape([(0, 0), (10 * NS, 0), (10.1 * NS, 1.0), (10.2 * NS, 0.8), (10.3 * NS, VDD),
                  (60 * NS, VDD)])
    found = swings(TIME, wave, VDD)
    assert found.rises == [] and len(found.partial) == 1


def test_start_between_the_rails_fails():
    wave = np.full_like(TIME, 0.9)
    with pytest.raises(MeasureError, match="n0a: starts at 0.900 V"):
        swings(TIME, wave, VDD, origin="n0a")


def test_end_in_the_middle_of_a_swing_fails():
    wave = shape([(0, 0), (59.9 * NS, 0), (60 * NS, 1.0)])
    with pytest.raises(MeasureError, match="in the middle of a swing"):
        swings(TIME, wave, VDD)


def pulses(times, width):
    return Swings(rises=list(times), falls=[t + width for t in times])


def test_matched_lines_have_no_runts():
    a = pulses([5 * NS, 15 * NS], 5 * NS)
    b = pulses([5.01 * NS, 15.01 * NS], 5 * NS)
    found = count_runts({"n0a": a, "n0b": b}, 5 * NS)
    assert (found.partial, found.short, found.unpaired, found.total) == (0, 0, 0, 0)
    assert found.pulses == 2


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_short_pulse_and_its_lone_fall(order):
    a = Swings(rises=[5 * NS, 15 * NS], falls=[10 * NS, 17 * NS])
    b = pulses([5 * NS, 15 * NS], 5 * NS)
    lines = {"n0a": a, "n0b": b} if order == "ab" else {"n0b": b, "n0a": a}
    found = count_runts(lines, 5 * NS)
    assert (found.short, found.unpaired, found.partial) == (1, 2, 0)
    assert found.total == 3
    assert any("n0a: pulse at 15.000 ns is high for 2.000 ns" in d for d in found.details)


@pytest.mark.parametrize("share, short", [(0.85, 0), (0.75, 1)])
def test_short_means_below_four_fifths_of_the_source(share, short):
    a = pulses([5 * NS], share * 5 * NS)
    found = count_runts({"n0a": a, "n0b": pulses([5 * NS], share * 5 * NS)}, 5 * NS)
    assert found.short == 2 * short


def test_pulse_on_one_line_alone():
    a = pulses([5 * NS, 15 * NS], 5 * NS)
    b = pulses([5 * NS], 5 * NS)
    found = count_runts({"n0a": a, "n0b": b}, 5 * NS)
    assert found.unpaired == 2 and found.short == 0


def test_partial_swings_count():
    a = pulses([5 * NS], 5 * NS)
    a.partial.append(12 * NS)
    found = count_runts({"n0a": a, "n0b": pulses([5 * NS], 5 * NS)}, 5 * NS)
    assert found.partial == 1 and found.total == 1


def test_bad_inputs_fail():
    a = pulses([5 * NS], 5 * NS)
    with pytest.raises(MeasureError, match="not positive"):
        count_runts({"n0a": a, "n0b": a}, 0.0)
    with pytest.raises(MeasureError, match="pair of lines"):
        count_runts({"n0a": a}, 5 * NS)
    with pytest.raises(MeasureError, match="never falls"):
        high_times(Swings(rises=[5 * NS]), "n0a")


def test_edge_is_timed_at_half_supply():
    found = swings(TIME, line([20 * NS], edge=EDGE * 4)(TIME), VDD)
    assert found.rises == pytest.approx([20 * NS], abs=1e-15)
