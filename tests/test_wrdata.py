"""read_wrdata on real ngspice output and on broken files."""

from pathlib import Path

import numpy as np
import pytest

from bomac_meas import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_ac_file_from_ngspice():
    # written by tests/cases/wrdata_rc.sp: R = 1k, C = 1n, V1 ac 1 at node a, output at node b
    d = read_wrdata(CASES / "wrdata_ac.txt", ["v(b)", "i(V1)"])
    assert list(d) == ["frequency", "v(b)", "i(V1)"]
    f, vb = d["frequency"], d["v(b)"]
    assert not np.iscomplexobj(f) and np.iscomplexobj(vb)
    np.testing.assert_allclose(vb, 1 / (1 + 2j * np.pi * f * 1e-6), rtol=1e-8)
    np.testing.assert_allclose(d["i(V1)"], -(1 - vb) / 1e3, rtol=1e-8)


def test_tran_file_from_ngspice():
    # Same RC, a 0.4 V step at 1 us with a 10 ns edge, read at 6 us.
    d = read_wrdata(CASES / "wrdata_tran.txt", ["v(b)"])
    assert list(d) == ["time", "v(b)"]
    assert not np.iscomplexobj(d["v(b)"])
    assert d["time"][1] == pytest.approx(6e-10)
    assert d["v(b)"][-1] == pytest.approx(0.4 * (1 - np.exp(-4.995)), rel=1e-4)


def test_time_may_repeat_a_point():
    d = read_wrdata(CASES / "wrdata_repeated_time.txt")
    assert list(d["time"]) == [0, 1e-6, 1e-6, 2e-6]


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_no_header.txt", "not vector names"),
    ("wrdata_nan.txt", r"wrdata_nan.txt:3: NaN or infinite"),
    ("wrdata_inf.txt", r"wrdata_inf.txt:3: NaN or infinite"),
    ("wrdata_garbled.txt", r"wrdata_garbled.txt:3: not a number: '1.2e-0x'"),
    ("wrdata_ragged.txt", r"wrdata_ragged.txt:3: 2 values, header has 3"),
    ("wrdata_decreasing.txt", r"wrdata_decreasing.txt:4: scale 'time' decreases"),
    ("wrdata_repeated_frequency.txt", r"scale 'frequency' repeats"),
])
def test_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_name():
    with pytest.raises(MeasureError, match=r"no vector v\(out\)"):
        read_wrdata(CASES / "wrdata_ac.txt", ["v(b)", "v(out)"])


def test_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)
