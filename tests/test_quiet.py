import numpy as np
import pytest

from conftest import NS, VDD, line
from tameas import MeasureError
from tameas.posts.quiet import quiet

TIME = np.arange(0.0, 40 * NS, 10e-12)
A_RISES, A_FALLS = [5 * NS, 15 * NS], [10 * NS, 16 * NS]
B_RISES, B_FALLS = [5 * NS, 20 * NS], [10 * NS, 21 * NS]
DELAY = 0.3 * NS


def write(tmp_path, inputs_low):
    columns = [TIME, line(A_RISES, A_FALLS)(TIME), line(B_RISES, B_FALLS)(TIME), inputs_low]
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(*columns))
    (tmp_path / "quiet.txt").write_text("time in_a in_b inputs_low\n" + rows + "\n")
    return tmp_path


def figures(run_dir):
    return dict(quiet(run_dir, VDD))


def healthy():
    """inputs_low falling after each first rise and rising after each last fall."""
    busy = line([5 * NS + DELAY, 15 * NS + DELAY, 20 * NS + DELAY],
                [10 * NS + DELAY, 16 * NS + DELAY, 21 * NS + DELAY])(TIME)
    return VDD - busy


def test_output_that_follows_the_inputs_has_no_miss(tmp_path):
    result = figures(write(tmp_path, healthy()))
    assert result["quiet_groups"] == 3
    assert result["quiet_misses"] == 0
    assert result["quiet_fall_delay_ns"] == pytest.approx(DELAY / NS, abs=0.02)
    assert result["quiet_rise_delay_ns"] == pytest.approx(DELAY / NS, abs=0.02)


def test_output_stuck_high_misses_every_pulse(tmp_path):
    result = figures(write(tmp_path, np.full_like(TIME, VDD)))
    assert result["quiet_misses"] == 3


def test_output_that_skips_one_pulse_misses_it(tmp_path):
    busy = line([5 * NS + DELAY, 20 * NS + DELAY], [10 * NS + DELAY, 21 * NS + DELAY])(TIME)
    assert figures(write(tmp_path, VDD - busy))["quiet_misses"] == 1


def test_output_edge_without_input_edge_is_a_miss(tmp_path):
    extra = line([30 * NS], [31 * NS])(TIME)
    assert figures(write(tmp_path, healthy() - extra))["quiet_misses"] == 2


def test_output_low_at_rest_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        quiet(write(tmp_path, np.zeros_like(TIME)), VDD)
