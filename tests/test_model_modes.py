import math

import numpy as np
import pytest

from dpa_measure import model_fit
from dpa_measure.wrdata import BadData

FREQUENCY = np.linspace(1e9, 20e9, 381)
OFF = {"input_off_ohm": 55.0, "input_off_ff": 80.0, "output_off_ohm": 45.0, "output_off_ff": 150.0,
       "feedthrough_ff": 12.0}


def lag_record(on=24e-3, rise=100e-9, fall=1.7e-6, wake_tau=40e-9, sleep_tau=10e-9, end=2.2e-6):
    time = np.linspace(0, end, 22001)
    cells = np.where(time < rise, 0.0, on * (1 - np.exp(-(time - rise) / wake_tau)))
    high = on * (1 - math.exp(-(fall - rise) / wake_tau))
    return time, np.where(time < fall, cells, high * np.exp(-(time - fall) / sleep_tau))


def test_settling_time_of_a_first_order_lag():
    time = np.linspace(0, 1e-6, 10001)
    values = np.where(time < 100e-9, 0.0, 1 - np.exp(-(time - 100e-9) / 50e-9))
    settled = model_fit.settling_time(time, values, 100e-9, 1.0, 0.01)
    assert settled == pytest.approx(50e-9 * math.log(100), rel=1e-3)
    assert model_fit.lag_tau(settled) == pytest.approx(50e-9, rel=1e-3)


def test_settling_time_refuses_a_record_that_never_settles_or_never_moves():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(BadData):
        model_fit.settling_time(time, 1 - np.exp(-time / 1e-6), 0.0, 1.0, 0.01)
    with pytest.raises(BadData):
        model_fit.settling_time(time, np.ones_like(time), 0.0, 1.0, 0.01)
    with pytest.raises(BadData):
        model_fit.lag_tau(0.0)


def test_settled_value_of_a_flat_and_a_moving_record():
    time = np.linspace(0, 1e-6, 1001)
    assert model_fit.settled_value(time, np.full_like(time, 24e-3), 0.5e-6, 1e-6) == pytest.approx(24e-3)
    with pytest.raises(BadData):
        model_fit.settled_value(time, 24e-3 * (1 - np.exp(-time / 0.3e-6)), 0.5e-6, 1e-6)
    with pytest.raises(BadData):
        model_fit.settled_value(time, np.full_like(time, 24e-3), 1e-6, 2e-6)


def test_wake_fit_recovers_both_lags():
    fitted = model_fit.wake_fit(*lag_record(), 100e-9, 1.7e-6, 24e-3)
    assert fitted["sleep_tau_ns"] == pytest.approx(10.0, rel=0.01)
    assert fitted["wake_tau_ns"] == pytest.approx(40.0, rel=0.01)
    assert fitted["wake_ns"] == pytest.approx(40.0 * math.log(100), rel=0.01)


def test_wake_fit_refuses_swapped_edges_a_negative_current_and_nan():
    time, cells = lag_record()
    with pytest.raises(BadData):
        model_fit.wake_fit(time, cells, 1.7e-6, 100e-9, 24e-3)
    with pytest.raises(BadData):
        model_fit.wake_fit(time, -cells, 100e-9, 1.7e-6, -24e-3)
    cells[500] = np.nan
    with pytest.raises(BadData):
        model_fit.wake_fit(time, cells, 100e-9, 1.7e-6, 24e-3)


def test_wake_fit_refuses_an_amplifier_that_stays_on_or_wakes_too_slowly():
    time = np.linspace(0, 2.2e-6, 2201)
    with pytest.raises(BadData):
        model_fit.wake_fit(time, np.full_like(time, 24e-3), 100e-9, 1.7e-6, 24e-3)
    with pytest.raises(BadData):
        model_fit.wake_fit(*lag_record(wake_tau=400e-9), 100e-9, 1.7e-6, 24e-3)


def test_off_sparameters_of_a_series_capacitor():
    # no shunts: S21 of a series impedance Z between 50 ohm ports is 100 / (100 + Z)
    bare = dict(OFF, input_off_ohm=1e15, output_off_ohm=1e15, input_off_ff=0.0, output_off_ff=0.0)
    impedance = 1 / (2j * np.pi * FREQUENCY * 12e-15)
    _, s21, s22 = model_fit.off_sparameters(FREQUENCY, bare)
    assert np.allclose(s21, 100 / (100 + impedance), rtol=1e-9)
    assert np.allclose(s22, impedance / (100 + impedance), rtol=1e-9)
    # far below 0 dB it is 2 pi f C times the two ports in series, -33 dB at 3 GHz for 12 fF
    assert 20 * np.log10(abs(model_fit.off_sparameters([3e9], bare)[1][0])) == pytest.approx(
        20 * np.log10(2 * np.pi * 3e9 * 12e-15 * 100), abs=0.01)


def test_off_network_fit_recovers_ports_and_feedthrough():
    s11, s21, s22 = model_fit.off_sparameters(FREQUENCY, OFF)
    s = np.stack([np.stack([s11, s21], -1), np.stack([s21, s22], -1)], -2)
    fitted = model_fit.fit_off_network(FREQUENCY, s)
    for name, value in OFF.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name
    assert fitted["s21_off_fit_max_db"] < 0.01


def test_off_network_fit_refuses_nan_and_a_wrong_shape():
    s11, s21, s22 = model_fit.off_sparameters(FREQUENCY, OFF)
    s = np.stack([np.stack([s11, s21], -1), np.stack([s21, s22], -1)], -2)
    with pytest.raises(BadData):
        model_fit.fit_off_network(FREQUENCY[:-1], s)
    s[10, 1, 0] = np.nan
    with pytest.raises(BadData):
        model_fit.fit_off_network(FREQUENCY, s)


def test_off_state_currents_and_clamp():
    fitted = model_fit.off_state(1.5e-6, 0.4e-6, 0.25, 50e-6 * math.exp(0.026 / 0.026), 24e-3, 1e-9)
    assert fitted["off_vcc_ua"] == pytest.approx(1.5)
    assert fitted["off_vddl_ua"] == pytest.approx(0.4)
    # a pin taking e times 50 uA sits one slope above its voltage at 50 uA
    assert fitted["iref_off_v"] == pytest.approx(0.25 - 0.026)


def test_off_state_refuses_a_negative_supply_and_an_amplifier_still_on():
    with pytest.raises(BadData):
        model_fit.off_state(-1.5e-6, 0.4e-6, 0.25, 50e-6, 24e-3, 1e-9)
    with pytest.raises(BadData):
        model_fit.off_state(1.5e-6, 0.4e-6, 0.25, 50e-6, 24e-3, 20e-3)
    with pytest.raises(BadData):
        model_fit.off_state(1.5e-6, np.nan, 0.25, 50e-6, 24e-3, 1e-9)
