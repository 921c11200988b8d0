import numpy as np
import pytest

from tameas import MeasureError
from tameas.waves import read_waves


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_header_and_columns(tmp_path):
    path = write(tmp_path, " time in_a xchain.n1a v(out_a)\n"
                           " 0.0 0.1 0.2 0.3\n 1.0e-9 1.1 1.2 1.3\n 2.0e-9 2.1 2.2 2.3\n")
    waves = read_waves(path)
    assert waves.names == ["time", "in_a", "xchain.n1a", "v(out_a)"]
    assert np.allclose(waves.time, [0, 1e-9, 2e-9])
    assert np.allclose(waves["n1a"], [0.2, 1.2, 2.2])
    assert np.allclose(waves["out_a"], [0.3, 1.3, 2.3])
    assert np.allclose(waves["XCHAIN.N1A"], [0.2, 1.2, 2.2])
    assert waves.final("in_a") == 2.1
    assert "n1b" not in waves


def test_exact_name_wins_over_short_name(tmp_path):
    path = write(tmp_path, "time xchain.n1a n1a\n0 1 2\n1 3 4\n")
    assert read_waves(path)["n1a"][0] == 2


def test_two_columns_with_one_short_name_are_ambiguous(tmp_path):
    path = write(tmp_path, "time x1.n1a x2.n1a\n0 1 2\n1 3 4\n")
    with pytest.raises(MeasureError, match="n1a is ambiguous"):
        read_waves(path)["n1a"]


def test_missing_column_names_file_and_column(tmp_path):
    path = write(tmp_path, "time in_a\n0 0\n1 1\n")
    with pytest.raises(MeasureError, match=r"run\.txt: no column out_b"):
        read_waves(path).require(["in_a", "out_b"])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    ("time in_a\n", "0 data rows"),
    ("time in_a\n0 0\n", "1 data rows"),
    ("0 0\n1 1\n", "first line must name the columns"),
    ("in_a time\n0 0\n1 1\n", "first line must name the columns"),
    ("time in_a in_a\n0 0 0\n1 1 1\n", "in_a appears twice"),
    ("time in_a in_b\n0 0 0\n1 1 1\n2 2\n", "line 4 has 2 values"),
    ("time in_a in_b\n0 0 0\n1 1 1 1\n", "line 3 has 4 values"),
    ("time in_a\n0 0\n1 x1.5\n", "line 3: 'x1.5' is not a number"),
    ("time in_a\n0 0\n1 nan\n", "line 3: in_a is nan"),
    ("time in_a\n0 0\n2 1\n1 2\n", "line 4: time runs backwards"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError, match=message) as error:
        read_waves(path)
    assert str(path) in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="nothing.txt: cannot read"):
        read_waves(tmp_path / "nothing.txt")


def test_average_is_time_weighted(tmp_path):
    # 1 mA for 1 ns sampled finely, then 3 mA for 3 ns sampled once: the mean is 2.5 mA,
    # where a plain mean of the samples would give close to 1 mA
    time = np.concatenate((np.linspace(0, 1e-9, 101), [1e-9 + 1e-15, 4e-9]))
    current = np.where(time <= 1e-9, 1e-3, 3e-3)
    rows = "".join(f"{t:.15e} {i:.15e}\n" for t, i in zip(time, current))
    waves = read_waves(write(tmp_path, "time i_vdda\n" + rows))
    assert waves.average("i_vdda", 0, 4e-9) == pytest.approx(2.5e-3, rel=1e-5)
    assert waves.average("i_vdda", 0.5e-9, 2e-9) == pytest.approx((0.5 + 3) / 1.5 * 1e-3, rel=1e-5)


def test_average_interpolates_the_ends(tmp_path):
    waves = read_waves(write(tmp_path, "time i\n0 0\n10 10\n"))
    assert waves.average("i", 2, 4) == pytest.approx(3)
    with pytest.raises(MeasureError, match="cannot average"):
        waves.average("i", 2, 11)


def test_resolution_follows_the_written_digits(tmp_path):
    coarse = read_waves(write(tmp_path, "time a\n 0.00000000e+00 0\n 2.80000000e-07 1\n", "c.txt"))
    fine = read_waves(write(tmp_path, "time a\n 0.0e+00 0\n 2.800000000000000e-07 1\n", "f.txt"))
    assert coarse.resolution == pytest.approx(1e-15)
    assert fine.resolution == pytest.approx(1e-22)
