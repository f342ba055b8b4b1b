import numpy as np
import pytest

from dpa_measure import tone
from dpa_measure.wrdata import BadData


def uneven_record(peak, frequency=6e9, periods=12, dc=0.3, harmonic=0.2):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, periods * 80) * (periods / frequency) / (periods * 80)
    time = np.concatenate([[0], np.cumsum(steps)])
    voltage = dc + peak * np.sin(2 * np.pi * frequency * time) + harmonic * np.cos(4 * np.pi * frequency * time)
    return time, voltage


def test_one_volt_peak_is_ten_dbm():
    time, voltage = uneven_record(1.0)
    peak = tone.amplitude(time, voltage, 6e9, periods=8)
    assert abs(peak) == pytest.approx(1.0, rel=2e-3)
    assert tone.power_dbm(peak) == pytest.approx(10.0, abs=0.02)


def test_half_the_voltage_is_six_db_less():
    time, voltage = uneven_record(0.5)
    assert tone.power_dbm(tone.amplitude(time, voltage, 6e9, periods=8)) == pytest.approx(10 - 6.02, abs=0.02)


def test_available_power_of_a_source():
    # 2 V open circuit behind 50 ohm gives 1 V peak into a matched load
    assert tone.available_dbm(2.0) == pytest.approx(10.0, abs=1e-9)


def test_short_or_garbled_record():
    time, voltage = uneven_record(1.0, periods=3)
    with pytest.raises(BadData):
        tone.amplitude(time, voltage, 6e9, periods=8)
    with pytest.raises(BadData):
        tone.amplitude(time[:10], voltage[:9], 6e9, periods=1)
    with pytest.raises(BadData):
        tone.power_dbm(0)
