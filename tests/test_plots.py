import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tameas import MeasureError

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "plot_signoff"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

# the made-up transfer of make_plot_cases.py, in ps
INPUTS = np.arange(-5, 6)
OUTPUTS = 100 * INPUTS * (1 - 0.002 * INPUTS**2) + 20


@pytest.fixture
def signoff(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "signoff"))


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# transfer

def test_transfer_points_and_fit():
    transfer = plots.read_transfer(CASE, "tt")
    assert transfer.dt_in_ps == pytest.approx(INPUTS, abs=1e-6)
    assert transfer.dt_out_ps == pytest.approx(OUTPUTS, abs=1e-4)

    slope, intercept = np.polyfit(INPUTS, OUTPUTS, 1)
    assert transfer.gain == pytest.approx(slope, rel=1e-9)
    assert transfer.intercept_ps == pytest.approx(intercept, rel=1e-6)
    expected = (OUTPUTS - (slope * INPUTS + intercept)) / (slope * 5) * 100
    assert transfer.deviation_pct == pytest.approx(expected, abs=1e-5)
    assert transfer.fit_error_pct == pytest.approx(np.abs(expected).max(), rel=1e-6)


def test_missing_corner_is_named():
    with pytest.raises(MeasureError, match=r"sweep[/\\]ss_hot: no sweep run ss_hot"):
        plots.read_transfers(CASE)


def test_missing_waveform_is_named(signoff):
    (signoff / "spec/sweep/tt/sweep.txt").unlink()
    with pytest.raises(MeasureError, match=r"sweep\.txt: missing"):
        plots.read_transfer(signoff, "tt")


def test_missing_sweep_figure_is_named(signoff):
    replace(signoff / "spec/sweep/tt/post.log", "fit_error_pct", "fit_error")
    with pytest.raises(MeasureError, match=r"post\.log: no figure fit_error_pct"):
        plots.read_transfer(signoff, "tt")


def test_gain_unlike_the_signoff_figure_fails(signoff):
    replace(signoff / "spec/sweep/tt/post.log", "gain = 96.44", "gain = 97.44")
    with pytest.raises(MeasureError, match=r"gain = 97\.44, but the plot's fit"):
        plots.read_transfer(signoff, "tt")


def test_supply_comes_from_the_deck(signoff):
    replace(signoff / "spec/sweep/tt/run.sp", "1.8 V", "1.8 volts")
    with pytest.raises(MeasureError, match=r"run\.sp: the first line does not give the supply"):
        plots.read_transfer(signoff, "tt")


def test_schematic_stage1_is_refused(signoff):
    replace(signoff / "spec/sweep/tt/cells.spice", "extracted by Magic", "schematic")
    with pytest.raises(MeasureError, match=r"cells\.spice: ta_stage1 is not the extracted netlist"):
        plots.read_transfer(signoff, "tt")


# offsets

def test_offsets_in_sample_order():
    offsets = plots.read_offsets(CASE, samples=3)
    assert offsets.samples == [1, 2, 3]
    assert list(offsets.before_ps) == [2.5, 0.75, 3.5]
    assert list(offsets.after_ps) == [1.25, 1.5, 0.25]


def test_sample_count_must_match():
    with pytest.raises(MeasureError, match=r"mismatch: 3 runs at tt, expected 30"):
        plots.read_offsets(CASE)


def test_missing_sample_is_named(signoff):
    shutil.move(signoff / "spec/mismatch/tt_sample_2", signoff / "spec/mismatch/tt_sample_4")
    with pytest.raises(MeasureError, match=r"tt_sample_2: no mismatch run tt_sample_2"):
        plots.read_offsets(signoff, samples=3)


def test_missing_offset_figure_is_named(signoff):
    replace(signoff / "spec/mismatch/tt_sample_3/post.log", "offset_in_after_ps = 0.25\n", "")
    with pytest.raises(MeasureError, match=r"tt_sample_3[/\\]post\.log: no figure offset_in_after_ps"):
        plots.read_offsets(signoff, samples=3)


def test_unparsed_offset_fails(signoff):
    replace(signoff / "spec/mismatch/tt_sample_1/post.log", "= 2.5", "= nan")
    with pytest.raises(MeasureError, match=r"offset_in_before_ps = nan"):
        plots.read_offsets(signoff, samples=3)


def test_repeated_figure_fails(signoff):
    log = signoff / "spec/mismatch/tt_sample_1/post.log"
    log.write_text(log.read_text() + "offset_in_after_ps = 0.5\n")
    with pytest.raises(MeasureError, match=r"figure offset_in_after_ps appears twice"):
        plots.read_offsets(signoff, samples=3)


# command

def test_main_draws_nothing_when_a_run_is_missing(tmp_path, capsys):
    status = plots.main([str(CASE), "--out", str(tmp_path)])
    assert status == 1
    assert "no sweep run ss_hot" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_main_names_a_missing_folder(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
    assert "absent: no such sign-off folder" in capsys.readouterr().err


def test_metadata_names_the_folder():
    text = plots.metadata("build/signoff/timeamp", "title")
    assert "doc/plots.py" in text["Description"]
    assert "build/signoff/timeamp" in text["Description"]


def test_reading_needs_no_matplotlib():
    script = (
        "import sys, runpy\n"
        "sys.modules['matplotlib'] = None\n"
        f"plots = runpy.run_path({str(ROOT / 'doc' / 'plots.py')!r})\n"
        f"print(plots['read_offsets']({str(CASE)!r}, samples=3).after_ps.sum())\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == 3.0
