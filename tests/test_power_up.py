"""The power-up figure on synthetic records with known answers."""

import numpy as np
import pytest

from bomac_meas import MeasureError, benches
from test_benches import CLEAN_LOG, write

VDD = 1.08


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def record(final=0.4, tau=1e-6, supply_end=VDD, start=0.0):
    """Supply ramped from 1 us to 2 us, so it crosses VDD/2 at 1.5 us; out settles from
    start to final with time constant tau after the midpoint."""
    t = np.linspace(0, 40e-6, 4001)
    supply = np.interp(t, [0, 1e-6, 2e-6, 40e-6], [0, 0, VDD, supply_end])
    after = np.clip(t - 1.5e-6, 0, None)
    out = final + (start - final) * np.exp(-after / tau)
    return {"time": t, "v(out)": out, "v(vdd)": supply}


@pytest.mark.parametrize("tau, start", [(1e-6, 0.0), (3e-6, 0.0), (2e-6, 0.8)])
def test_power_up_counts_from_the_supply_midpoint(folder, tau, start):
    write(folder / "power_up.txt", record(tau=tau, start=start))
    expected = tau * np.log(abs(start - 0.4) / 4e-3) * 1e6
    assert benches.power_up(folder)["wake_us"] == pytest.approx(expected, rel=2e-3)


def test_an_output_that_never_arrives_fails(folder):
    write(folder / "power_up.txt", record(final=0.2))
    with pytest.raises(MeasureError, match="never settles"):
        benches.power_up(folder)


def test_a_supply_short_of_the_corner_fails(folder):
    write(folder / "power_up.txt", record(supply_end=1.0))
    with pytest.raises(MeasureError, match="supply ends"):
        benches.power_up(folder)


def test_a_record_without_the_supply_fails(folder):
    columns = record()
    del columns["v(vdd)"]
    write(folder / "power_up.txt", columns)
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        benches.power_up(folder)
