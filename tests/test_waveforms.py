import numpy as np
import pytest

from waveforms import WaveformError, read_table


def test_good_file(cases):
    table = read_table(cases / "good.txt")
    assert list(table) == ["time", "v(rfout)", "i(vdd)"]
    assert len(table["time"]) == 59
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(400e-12)
    assert np.all(np.diff(table["time"]) > 0)
    assert table["v(rfout)"][1] == pytest.approx(0.882473184)
    assert np.all(table["i(vdd)"] == pytest.approx(-3e-3))


def test_selected_columns(cases):
    table = read_table(cases / "good.txt", ["i(vdd)"])
    assert list(table) == ["time", "i(vdd)"]


@pytest.mark.parametrize(
    "name, fault",
    [
        ("truncated.txt", r"line 60 has 2 fields, expected 3"),
        ("garbled.txt", r"line 21, column v\(rfout\): '1\.075O0100e\+00' is not a number"),
        ("no_header.txt", r"no header line"),
        ("empty.txt", r"empty file"),
        ("backwards.txt", r"time does not increase at line 12"),
        ("one_row.txt", r"1 data row\(s\), at least 2"),
        ("absent.txt", r"no such file"),
    ],
)
def test_bad_file(cases, name, fault):
    path = cases / name
    with pytest.raises(WaveformError, match=fault) as error:
        read_table(path)
    assert str(error.value).startswith(str(path))


def test_missing_column(cases):
    with pytest.raises(WaveformError, match=r"good\.txt: no column v\(tp\)"):
        read_table(cases / "good.txt", ["v(rfout)", "v(tp)"])


def test_repeated_time(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" time v(rfout)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n")
    with pytest.raises(WaveformError, match=r"repeated\.txt: time does not increase at line 4"):
        read_table(path)


def test_not_finite(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(rfout)\n 0 0.1\n 1e-12 nan\n")
    with pytest.raises(WaveformError, match=r"nan\.txt: line 3, column v\(rfout\): 'nan' is not finite"):
        read_table(path)


def test_error_is_value_error():
    assert issubclass(WaveformError, ValueError)
