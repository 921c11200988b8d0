import math

import pytest

from tameas import MeasureError
from tameas.mtbf import (fit_metastability, liberty_setup, log_mtbf, main, read_runs,
                         scientific)

PS = 1e-12
TAU = 45 * PS
NOMINAL = 200 * PS
BALANCE = -91.4 * PS
LOG_WINDOW = math.log(5e-12)
T0 = NOMINAL + TAU * LOG_WINDOW

LIBERTY = """
library (demo) {
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.1, 0.6, 1.1", \\
                        "0.3, 0.8, 1.3", \\
                        "0.5, 1.0, 1.5");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.05, 0.55, 1.05", \\
                        "0.25, 0.75, 1.25", \\
                        "0.45, 0.95, 1.45");
                }
                timing_type : "setup_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("9, 9, 9", "9, 9, 9", "9, 9, 9");
                }
                timing_type : "hold_rising";
            }
        }
    }
}
"""


def delay(gap):
    return T0 - TAU * math.log(gap)


def deck_runs(searches=22, gaps=7, floor=None, early=-400 * PS, late=100 * PS):
    """The runs that bench/mtbf.sp would write for an ideal flop, with an optional floor gap
    below which clock to Q stops growing."""
    runs = []

    def add(kind, offset):
        captured = offset < BALANCE
        gap = BALANCE - offset
        if captured and floor is not None and gap < floor:
            gap = floor * 1.5
        clock_to_q = (NOMINAL if kind == 1 else max(NOMINAL, delay(gap))) if captured else 0.0
        runs.append({"run": len(runs) + 1, "kind": kind, "offset": offset,
                     "captured": float(captured), "settled": 1.0, "finished": 1.0,
                     "clock_to_q": clock_to_q, "excursion": 1.8 if captured else 0.004,
                     "clock_slew": 34 * PS, "q_slew": 47 * PS})

    lower, upper = early, late
    add(1, early)
    add(2, late)
    for _ in range(searches):
        middle = (lower + upper) / 2
        add(3, middle)
        if runs[-1]["captured"]:
            lower = middle
        else:
            upper = middle
    gap = 1e-12
    for _ in range(gaps):
        add(4, (lower + upper) / 2 - gap)
        gap /= math.sqrt(10)
    return runs


def write_runs(path, runs, rising=1):
    lines = ["vdd_level = 1.8", f"rising = {rising}"]
    for run in runs:
        lines += [f"{name} = {value!r}" for name, value in run.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fit_recovers_tau_and_window():
    result = fit_metastability(deck_runs())
    assert result.tau == pytest.approx(TAU, rel=1e-3)
    assert result.log_window == pytest.approx(LOG_WINDOW, abs=0.05)
    assert result.balance == pytest.approx(BALANCE, abs=1e-15)


def test_points_near_the_nominal_delay_stay_out_of_the_fit():
    # a gap of 1e-12 s adds ln(5) = 1.6 tau to the nominal delay, short of the 2 tau needed
    result = fit_metastability(deck_runs())
    assert result.points == 6


def test_fit_stops_at_the_solver_floor():
    result = fit_metastability(deck_runs(floor=2e-15))
    assert result.points == 5
    assert result.tau == pytest.approx(TAU, rel=1e-3)


def test_too_few_points_fail():
    with pytest.raises(MeasureError, match="points"):
        fit_metastability(deck_runs(floor=2e-14))


def test_read_runs_round_trip(tmp_path):
    runs = deck_runs()
    header, read = read_runs(write_runs(tmp_path / "mtbf_runs.txt", runs))
    assert header == {"vdd_level": 1.8, "rising": 1.0}
    assert read == runs


def test_read_runs_needs_every_field(tmp_path):
    runs = deck_runs()
    del runs[5]["clock_to_q"]
    with pytest.raises(MeasureError, match="run 6 has no clock_to_q"):
        read_runs(write_runs(tmp_path / "mtbf_runs.txt", runs))


def test_read_runs_needs_consecutive_runs(tmp_path):
    runs = deck_runs()
    del runs[3]
    with pytest.raises(MeasureError, match="run 5 found where run 4 belongs"):
        read_runs(write_runs(tmp_path / "mtbf_runs.txt", runs))


def test_setup_is_interpolated_on_both_slews():
    setup = liberty_setup(LIBERTY, "sky130_fd_sc_hd__dfrtp_1", True, 1.255e-9, 0.01e-9)
    assert setup == pytest.approx(0.15e-9)
    setup = liberty_setup(LIBERTY, "sky130_fd_sc_hd__dfrtp_1", False, 0.01e-9, 1.255e-9)
    assert setup == pytest.approx(0.35e-9)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no cell"):
        liberty_setup(LIBERTY, "sky130_fd_sc_hd__dfstp_1", True, 0.01e-9, 0.01e-9)


def test_mtbf_adds_the_failure_rates():
    windows = {"rise": math.log(1e-40), "fall": math.log(3e-40)}
    rates = {"rise": 1e8, "fall": 1e8}
    assert math.exp(log_mtbf(windows, rates, clock=1e8)) == pytest.approx(1 / (1e16 * 4e-40))


def test_scientific_prints_beyond_float_range():
    assert scientific(math.log(2.5e300) * 2) == "6.2e+600"
    assert scientific(math.log(9.96e-5)) == "1.0e-4"


def test_main_fails_without_runs(tmp_path, capsys):
    liberty = tmp_path / "demo.lib"
    liberty.write_text(LIBERTY)
    assert main(["--corner", "tt", str(tmp_path), str(liberty)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_refuses_a_stopped_transient(tmp_path, capsys):
    liberty = tmp_path / "demo.lib"
    liberty.write_text(LIBERTY)
    for case, rising in (("rise", 1), ("fall", 0), ("flag", 1)):
        (tmp_path / case).mkdir()
        runs = deck_runs()
        if case == "fall":
            runs[7]["finished"] = 0.0
        write_runs(tmp_path / case / "mtbf_runs.txt", runs, rising)
    assert main(["--corner", "tt", str(tmp_path), str(liberty)]) == 1
    assert "transient of run 8 stopped early" in capsys.readouterr().err
