"""The output current sweep's figures against sweeps of known shape."""

import numpy as np
import pytest

from bomac_meas import MeasureError
from datasheet.iout_sweep import figures


def write_sweep(folder, name, voltages, currents):
    rows = "\n".join(f"{v:.9e} {i:.9e}" for v, i in zip(voltages, currents))
    (folder / f"iout_sweep_{name}.txt").write_text(f" v-sweep {name}\n{rows}\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "run.log").write_text("Circuit: iout_sweep\nNo. of Data Rows : 121\n")
    out = np.linspace(0, 1.2, 121)
    write_sweep(tmp_path, "source", out, 1e-3 * (1.2 - out))
    write_sweep(tmp_path, "sink", out, 2e-3 * out)
    return tmp_path


def test_currents_read_at_150_mv_from_each_rail(folder):
    result = figures(folder)
    assert result["source_ua"] == pytest.approx(150.0)
    assert result["sink_ua"] == pytest.approx(300.0)
    assert result["source_mid_ua"] == pytest.approx(600.0)
    assert result["sink_mid_ua"] == pytest.approx(1200.0)


def test_a_sweep_short_of_the_rail_is_refused(folder):
    out = np.linspace(0, 1.0, 101)
    write_sweep(folder, "sink", out, 2e-3 * out)
    with pytest.raises(MeasureError, match="not from 0 to 1.2"):
        figures(folder)


def test_a_missing_sweep_is_refused(folder):
    (folder / "iout_sweep_source.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        figures(folder)


def test_a_garbled_sweep_is_refused(folder):
    path = folder / "iout_sweep_sink.txt"
    path.write_text(path.read_text().replace("e-", "q-", 1))
    with pytest.raises(MeasureError, match="not a number"):
        figures(folder)
