import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from conftest import NS, PS, write_waves
from tameas import MeasureError
from tameas.edges import MissingEdge
from tameas.model import (block_fit, gain_error_pct, parse_figures, run_model, simulate,
                          source_reach, top_deck)

ROOT = Path(__file__).parent.parent


def block_edges(alpha, beta, reach, points=11, start=5 * NS, period=25 * NS, latency=0.3 * NS):
    pulses = []
    for j in range(points):
        dt = -reach + j * 2 * reach / (points - 1)
        source = start + j * period
        out = alpha * dt + beta
        first = max(source, source + dt) + latency
        pulses.append({"in_a": source, "in_b": source + dt,
                       "out_a": first if out >= 0 else first - out,
                       "out_b": first + out if out >= 0 else first})
    return pulses


# block fits

def test_block_fit_recovers_alpha_and_beta(tmp_path):
    path = write_waves(tmp_path / "block.txt", block_edges(3.1, 0.7 * PS, 15 * PS))
    line, extent = block_fit(path, 1.8)
    assert line.slope == pytest.approx(3.1, rel=1e-4)
    assert line.intercept == pytest.approx(0.7 * PS, abs=0.01 * PS)
    assert extent == pytest.approx(15 * PS, rel=1e-4)


def test_block_fit_missing_edge_names_pulse_and_line(tmp_path):
    pulses = block_edges(3.0, 0.0, 5 * PS)
    pulses[4]["out_b"] = None
    path = write_waves(tmp_path / "block.txt", pulses)
    with pytest.raises(MissingEdge, match=r"pulse 5 .*out_b"):
        block_fit(path, 1.8)


def test_block_fit_counts_pulses(tmp_path):
    path = write_waves(tmp_path / "block.txt", block_edges(3.0, 0.0, 5 * PS, points=10))
    with pytest.raises(MeasureError, match="10 pulses on in_a, expected 11"):
        block_fit(path, 1.8)


def test_source_reach_follows_the_gain_ahead():
    assert source_reach("edge_in", []) == pytest.approx(5 * PS)
    assert source_reach("stage1", [1.02]) == pytest.approx(5 * PS)
    assert source_reach("stage2", [1.02, 3.1]) == pytest.approx(5 * PS)
    assert source_reach("stage3", [1.02, 3.1, 3.2]) == pytest.approx(5 * PS * 1.02 * 3.1)
    assert source_reach("edge_out", [1.0, 3.0, 3.0, 3.0, 3.0]) == pytest.approx(135 * PS)


# the figure

def test_gain_error_pct():
    assert gain_error_pct(112.0, 118.0) == pytest.approx(100 * 6 / 118)
    assert gain_error_pct(124.0, 118.0) == pytest.approx(100 * 6 / 118)


def test_gain_error_needs_a_positive_chain_gain():
    with pytest.raises(MeasureError, match="not positive"):
        gain_error_pct(100.0, 0.0)


def test_parse_figures_rejects_a_garbled_value():
    assert parse_figures("gain = 27\nnoise\nrule_pattern = 3\n", "x") == {"gain": 27.0,
                                                                        "rule_pattern": 3.0}
    with pytest.raises(MeasureError, match="not a number"):
        parse_figures("gain = nothing\n", "x")


# decks and simulations

def test_top_deck_puts_the_netlist_before_the_bench(tmp_path):
    top_deck(tmp_path / "top.sp", "title", "/h.spice", "/n.spice", "/b.sp", 5 * PS)
    lines = (tmp_path / "top.sp").read_text().splitlines()
    assert lines[0] == "* title"
    assert lines.index(".include /n.spice") < lines.index(".include /b.sp")
    assert lines.index(".include /h.spice") < lines.index(".include /n.spice")
    assert ".param reach=5.000000e-12" in lines


def fake_ngspice(tmp_path, body):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_simulate_fails_on_exit_status(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo run; touch out.txt; exit 1")
    with pytest.raises(MeasureError, match="exited with 1"):
        simulate(tmp_path, "deck", "out.txt", ngspice=ngspice)


def test_simulate_fails_on_an_error_line(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Error: unknown subckt: xdut'; touch out.txt")
    with pytest.raises(MeasureError, match="unknown subckt"):
        simulate(tmp_path, "deck", "out.txt", ngspice=ngspice)


def test_simulate_fails_on_a_failed_operating_point(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Warning: source stepping failed'; touch out.txt")
    with pytest.raises(MeasureError, match="source stepping failed"):
        simulate(tmp_path, "deck", "out.txt", ngspice=ngspice)


def test_simulate_fails_without_output_and_drops_an_old_one(tmp_path):
    (tmp_path / "out.txt").write_text("old")
    ngspice = fake_ngspice(tmp_path, "echo done")
    with pytest.raises(MeasureError, match="wrote no out.txt"):
        simulate(tmp_path, "deck", "out.txt", ngspice=ngspice)
    assert not (tmp_path / "out.txt").exists()


def test_simulate_passes_a_clean_run(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Note: fine'; touch out.txt")
    assert "fine" in simulate(tmp_path, "deck", "out.txt", ngspice=ngspice)


# the real-number model through its plusargs

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the model's top")
    vvp = tmp_path_factory.mktemp("model") / "ta_model_run.vvp"
    subprocess.run(["make", "-s", "-C", str(ROOT), "model-run", f"MODEL_RUN={vvp}"], check=True)
    return vvp


def test_model_run_three_stage_case(model_run):
    figures = run_model(model_run, [3.0, 3.0, 3.0], [1 * PS, 10 * PS, 100 * PS],
                        first_stage=1, stages=3)
    assert figures["gain"] == pytest.approx(27)
    offsets = [figures[f"offset_pattern_{p}_ps"] for p in range(4)]
    assert offsets == pytest.approx([139, 121, 61, 79])
    assert figures["rule_pattern"] == 3 and figures["rule_offset_ps"] == pytest.approx(79)
    assert figures["smallest_pattern"] == 2 and figures["smallest_offset_ps"] == pytest.approx(61)


def test_model_run_buffers_around_the_stages(model_run):
    alphas = [1.0, 3.0, 3.0, 3.0, 3.0, 1.0]
    betas = [0.1 * PS, 1 * PS, -2 * PS, 3 * PS, 4 * PS, 0.5 * PS]
    figures = run_model(model_run, alphas, betas)
    assert figures["gain"] == pytest.approx(81)
    # untwisted: every offset referred to the output and added
    expected = 0.1 * 81 + 1 * 27 - 2 * 9 + 3 * 3 + 4 + 0.5
    assert figures["offset_pattern_0_ps"] == pytest.approx(expected)
    assert len([name for name in figures if name.startswith("offset_pattern_")]) == 8


def test_model_run_fails_on_missing_plusargs(model_run):
    with pytest.raises(MeasureError, match="exited with"):
        run_model(model_run, [3.0, 3.0], [1 * PS, 1 * PS], first_stage=1, stages=3)


def test_simulate_accepts_a_recovered_gmin_step(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Warning: Dynamic gmin stepping failed'; "
                                     "echo 'Note: True gmin stepping completed'; touch out.txt")
    simulate(tmp_path, "deck", "out.txt", ngspice=ngspice)
