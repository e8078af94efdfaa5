import numpy as np
import pytest

from waveforms import WaveformError, read_point, read_table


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


def test_read_point(tmp_path):
    good = tmp_path / "tail_ac.txt"
    good.write_text(" frequency       ctail          \n 2.44000000e+09  3.44000000e-12 \n")
    assert read_point(good, "ctail") == pytest.approx(3.44e-12)
    assert read_point(good, "frequency") == pytest.approx(2.44e9)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        (" time ctail\n 0 3.4e-12\n", "expected a frequency column"),
        (" frequency ctail\n", "0 data rows"),
        (" frequency ctail\n 2.44e9 3.4e-12\n 2.45e9 3.4e-12\n", "2 data rows"),
        (" frequency ctail\n 2.44e9\n", "1 fields for 2 columns"),
        (" frequency ctail\n 2.44e9 3.4e-1x\n", "is not a number"),
        (" frequency ctail\n 2.44e9 nan\n", "not finite"),
    ],
)
def test_read_point_rejects_garbled(tmp_path, text, message):
    bad = tmp_path / "tail_ac.txt"
    bad.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_point(bad, "ctail")
    with pytest.raises(WaveformError, match="no such file"):
        read_point(tmp_path / "missing.txt", "ctail")
