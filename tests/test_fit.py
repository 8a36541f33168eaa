"""The model's parameters against responses built from known element values."""

import math

import numpy as np
import pytest

from bomac_meas import MeasureError
from bomac_meas.fit import (class_ab_current, cmim, first_stage, input_capacitance, knee,
                            lag_time, output_stage, poles)

F = np.logspace(-2, 9, 11 * 40 + 1)   # the loop testbench's sweep, 40 points a decade

# a loop like the amplifier's at tt
GM1, R1, C1, CC = 18e-6, 28e6, 1.8e-12, 10e-12
GMO, RO, CL = 70e-6, 370e3, 20e-12


def loop_gain(f, gm1=GM1, r1=R1, c1=C1, cc=CC, gmo=GMO, ro=RO, cl=CL):
    s = 2j * np.pi * f
    b1 = r1 * ro * (gmo * cc + (cl + cc) / r1 + c1 / ro)
    b2 = r1 * ro * (cl + cc) * c1
    return gm1 * gmo * r1 * ro / (1 + s * b1 + s * s * b2)


def exact_poles(gm1=GM1, r1=R1, c1=C1, cc=CC, gmo=GMO, ro=RO, cl=CL):
    b1 = r1 * ro * (gmo * cc + (cl + cc) / r1 + c1 / ro)
    b2 = r1 * ro * (cl + cc) * c1
    roots = np.sort(np.abs(np.roots([b2, b1, 1])))
    return roots / (2 * np.pi)


def stage_ratio(f, gmo=GMO, ro=RO, c_out=CL + CC):
    return -gmo / (2j * np.pi * f * c_out + 1 / ro)


def test_poles_of_a_two_pole_loop():
    a0, p1, p2 = poles(F, loop_gain(F))
    q1, q2 = exact_poles()
    assert a0 == pytest.approx(20 * math.log10(GM1 * GMO * R1 * RO), abs=1e-3)
    assert p1 == pytest.approx(q1, rel=1e-3)
    assert p2 == pytest.approx(q2, rel=1e-3)


def test_poles_in_either_order_of_size():
    # a second pole close to the first, and one far above it
    for c1 in (0.2e-12, 8e-12):
        a0, p1, p2 = poles(F, loop_gain(F, c1=c1))
        q1, q2 = exact_poles(c1=c1)
        assert (p1, p2) == (pytest.approx(q1, rel=1e-3), pytest.approx(q2, rel=1e-3))


def test_elements_from_a_two_pole_loop():
    a0, p1, p2 = poles(F, loop_gain(F))
    gbw = 10 ** (a0 / 20) * p1
    gmo, ro = output_stage(F, stage_ratio(F), gbw, CL + CC)
    assert gmo == pytest.approx(GMO, rel=1e-3)
    assert ro == pytest.approx(RO, rel=1e-3)
    gm1, r1, c1 = first_stage(a0, p1, p2, gmo, ro, CL, CC)
    assert gm1 == pytest.approx(GM1, rel=1e-2)
    assert r1 == pytest.approx(R1, rel=1e-2)
    assert c1 == pytest.approx(C1, rel=1e-2)
    assert gm1 / CC / (2 * np.pi) == pytest.approx(gbw, rel=2e-2)


def test_poles_refuse_a_single_pole():
    T = 1e4 / (1 + 1j * F / 20)
    with pytest.raises(MeasureError, match="-135"):
        poles(F, T)


def test_poles_refuse_a_sweep_above_the_dominant_pole():
    high = np.logspace(3, 7, 100)
    with pytest.raises(MeasureError, match="above the dominant pole"):
        poles(high, loop_gain(high))


def test_poles_refuse_garbled_arrays():
    with pytest.raises(MeasureError):
        poles(F[:-1], loop_gain(F))


def test_output_stage_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        output_stage(F, stage_ratio(F), 1e9, CL + CC)


def test_first_stage_refuses_poles_no_element_values_give():
    with pytest.raises(MeasureError, match="negative"):
        first_stage(80, 1e5, 2e5, GMO, RO, CL, CC)


@pytest.mark.parametrize("tau", [2e-6, 0.7e-6])
@pytest.mark.parametrize("start, end", [(0.0, 0.6), (1.2, 0.35)])
def test_lag_time_of_a_first_order_lag(tau, start, end):
    t = np.linspace(0, 40e-6, 40001)
    edge = 5e-6
    v = np.where(t < edge, start, end + (start - end) * np.exp(-(t - edge) / tau))
    assert lag_time(t, v, edge) == pytest.approx(tau, rel=2e-3)


def test_lag_time_refuses_a_record_still_moving():
    t = np.linspace(0, 10e-6, 1001)
    v = 1 - np.exp(-t / 5e-6)
    with pytest.raises(MeasureError, match="still moving"):
        lag_time(t, v, 0.0)


def test_lag_time_refuses_a_flat_record():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="does not move"):
        lag_time(t, np.full_like(t, 0.3), 1e-6)


def test_knee_of_an_exponential_knee():
    full, vknee = 600e-6, 0.25
    current = [full * (1 - math.exp(-v / vknee)) for v in (0.15, 0.3)]
    assert knee(*current) == (pytest.approx(full), pytest.approx(vknee))


@pytest.mark.parametrize("near, far", [(100e-6, 90e-6), (100e-6, 250e-6), (0.0, 1e-6)])
def test_knee_refuses_currents_no_knee_gives(near, far):
    with pytest.raises(MeasureError):
        knee(near, far)


def test_input_capacitance_of_a_lossy_capacitor():
    admittance = 2j * np.pi * F * 110e-15 + 1e-12
    assert input_capacitance(F, admittance) == pytest.approx(110e-15, rel=1e-3)


def test_input_capacitance_refuses_an_inductive_input():
    with pytest.raises(MeasureError, match="not capacitive"):
        input_capacitance(F, -1j * np.ones_like(F))


def test_cmim_of_the_compensation_capacitor():
    assert cmim(57.7, 57.7, 1.5e-15) == pytest.approx(57.7 ** 2 * 1.5e-15 + 4 * 57.7 * 40e-18)


def test_class_ab_current_from_the_loaded_gain():
    iqo, ro, load, current = 3.8e-6, 370e3, 20e3, 22.5e-6
    rise = math.sqrt(1 + (current / (2 * iqo)) ** 2)
    loaded = 80 + 20 * math.log10(rise * load / (ro + load))
    assert class_ab_current(80, loaded, ro, load, current) == pytest.approx(iqo)


def test_class_ab_current_refuses_a_gain_that_does_not_rise():
    with pytest.raises(MeasureError, match="does not rise"):
        class_ab_current(80, 40, 370e3, 20e3, 22.5e-6)
