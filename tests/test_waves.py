import numpy as np
import pytest

from kaumeas.waves import MeasureError, mean_over, read_wrdata, window


def test_reads_ngspice_columns(cases):
    data = read_wrdata(cases / "good.txt", required=("v(a)", "i(v1)"))
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert data["time"][-1] == pytest.approx(3.2e-12)
    assert data["i(v1)"][2] == pytest.approx(-4.99654374e-05)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", r"line 4, column v\(b\): '1.4999x083e-05' is not a number"),
    ("short_row.txt", r"line 4 has 3 fields, expected 4"),
    ("nan.txt", r"line 5, column v\(b\): 'nan' is not finite"),
])
def test_bad_inputs_fail(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing.txt: file not found"):
        read_wrdata(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError, match="empty.txt: file is empty"):
        read_wrdata(empty)


def test_missing_column_fails(cases):
    with pytest.raises(MeasureError, match=r"good.txt: missing column\(s\) i\(vdd\)"):
        read_wrdata(cases / "good.txt", required=("v(a)", "i(vdd)"))


@pytest.mark.parametrize("text, message", [
    (" 0 1\n 1 2\n", "no header line"),
    (" time v(a) v(a)\n 0 1 2\n 1 2 3\n", r"duplicated column name v\(a\)"),
    (" time v(a)\n 0 1\n", "fewer than 2 rows"),
    (" time v(a)\n 0 1\n 2 1\n 2 1\n", "not strictly increasing at line 4"),
    (" time v(a)\n 0 1\n 1 1_0\n", "is not a number"),
    (" time v(a)\n 0 1\n 1 1e400\n", "is not finite"),
])
def test_malformed_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_mean_of_ramp():
    t = np.linspace(0.0, 10e-9, 101)
    x = 2e8 * t + 0.5
    start, stop = 1.234e-9, 8.765e-9
    expected = 2e8 * (start + stop) / 2 + 0.5
    assert mean_over(t, x, start, stop) == pytest.approx(expected, rel=1e-6)


def test_mean_of_square_wave():
    period, edge = 1e-9, 1e-12
    corners = []
    for cycle in range(4):
        base = cycle * period
        corners += [(base, 0.0), (base + edge, 1.0), (base + period / 2, 1.0),
                    (base + period / 2 + edge, 0.0)]
    t, x = map(np.array, zip(*corners))
    assert mean_over(t, x, 0.25 * period, 2.25 * period) == pytest.approx(0.5, rel=1e-6)
    partial = (0.25 * period + edge / 2) / (0.75 * period)
    assert mean_over(t, x, 0.25 * period, period) == pytest.approx(partial, rel=1e-6)


def test_window_outside_data_fails():
    t = np.linspace(0.0, 1e-9, 11)
    assert window(t, 0.2e-9, 0.5e-9).sum() == 4
    for start, stop in [(-0.1e-9, 0.5e-9), (0.5e-9, 1.1e-9), (0.5e-9, 0.5e-9)]:
        with pytest.raises(MeasureError):
            mean_over(t, t, start, stop)
