import numpy as np
import pytest

from dpa_measure.group_delay import group_delay, in_band
from dpa_measure.wrdata import BadData

FREQUENCY = np.linspace(0.1e9, 50e9, 500)


def line(delay, frequency=FREQUENCY):
    return 3.0 * np.exp(-2j * np.pi * frequency * delay)


def test_delay_line():
    # 80 ps wraps the phase many times over the sweep
    assert group_delay(FREQUENCY, line(80e-12)) == pytest.approx(80e-12, rel=1e-6)


def test_twice_the_delay():
    assert group_delay(FREQUENCY, line(160e-12)) == pytest.approx(160e-12, rel=1e-6)


def test_advance_has_negative_delay():
    assert group_delay(FREQUENCY, np.conj(line(50e-12))) == pytest.approx(-50e-12, rel=1e-6)


def test_single_pole():
    # a pole at 5 GHz delays 1 / (2 pi 5 GHz) = 31.8 ps at DC and half that at the pole
    frequency = np.linspace(1e6, 10e9, 20001)
    response = 1 / (1 + 1j * frequency / 5e9)
    delay = group_delay(frequency, response)
    assert delay[0] == pytest.approx(1 / (2 * np.pi * 5e9), rel=1e-3)
    assert np.interp(5e9, frequency, delay) == pytest.approx(0.5 / (2 * np.pi * 5e9), rel=1e-3)


def test_band_cut():
    frequency, delay = in_band(FREQUENCY, line(80e-12), 3e9, 10e9)
    assert frequency[0] >= 3e9 and frequency[-1] <= 10e9
    assert len(frequency) == len(delay) > 60
    with pytest.raises(BadData):
        in_band(FREQUENCY[FREQUENCY > 4e9], line(80e-12, FREQUENCY[FREQUENCY > 4e9]), 3e9, 10e9)


def test_bad_input():
    with pytest.raises(BadData):
        group_delay(FREQUENCY, line(80e-12)[:-1])
    with pytest.raises(BadData):
        group_delay(FREQUENCY[::-1], line(80e-12))
    with pytest.raises(BadData):
        group_delay(FREQUENCY[:2], line(80e-12)[:2])
    broken = line(80e-12)
    broken[10] = np.nan
    with pytest.raises(BadData):
        group_delay(FREQUENCY, broken)
    broken[10] = 0
    with pytest.raises(BadData):
        group_delay(FREQUENCY, broken)
