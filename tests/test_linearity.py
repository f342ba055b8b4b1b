import numpy as np
import pytest

from dpa_measure import linearity
from dpa_measure.wrdata import BadData

SPAN = 200e-9
LOW, HIGH = 5.995e9, 6.005e9


def two_tone(amplitude, cubic, points=200000):
    time = np.linspace(0, SPAN, points + 1)
    x = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    return time, x - cubic * x ** 3


def test_tone_peaks_known_amplitudes():
    time = np.linspace(0, SPAN, 100001)
    voltage = 0.3 * np.cos(2 * np.pi * LOW * time) + 0.1 * np.sin(2 * np.pi * HIGH * time)
    peaks = linearity.tone_peaks(time, voltage, [LOW, HIGH, 2 * LOW - HIGH], SPAN)
    assert abs(peaks[0]) == pytest.approx(0.3, rel=1e-3)
    assert abs(peaks[1]) == pytest.approx(0.1, rel=1e-3)
    assert abs(peaks[2]) < 1e-4


def test_cubic_law_intercept():
    # y = x - c x^3 with two tones of peak a: IM3 peak 3/4 c a^3, so the intercept peak is sqrt(4 / (3 c))
    cubic = 0.5
    drives, fundamentals, thirds = [], [], []
    for amplitude in (0.01, 0.02, 0.04):
        time, voltage = two_tone(amplitude, cubic)
        fundamental, third = linearity.intermodulation_dbm(time, voltage, LOW, HIGH, SPAN)
        drives.append(10 * np.log10(amplitude ** 2 / 100 / 1e-3))
        fundamentals.append(fundamental)
        thirds.append(third)
    intercept, slope = linearity.intercept_dbm(drives, fundamentals, thirds)
    expected = 10 * np.log10((4 / (3 * cubic)) / 100 / 1e-3)
    assert intercept == pytest.approx(expected, abs=0.05)
    assert slope == pytest.approx(3.0, abs=0.02)


def test_intercept_refuses_one_drive_and_nan():
    with pytest.raises(BadData):
        linearity.intercept_dbm([-20], [-8], [-60])
    with pytest.raises(BadData):
        linearity.intercept_dbm([-20, -15], [-8, float("nan")], [-60, -45])


def test_tones_must_fit_the_span():
    time, voltage = two_tone(0.01, 0.0)
    with pytest.raises(BadData):
        linearity.intermodulation_dbm(time, voltage, 5.9951e9, HIGH, SPAN)
    with pytest.raises(BadData):
        linearity.intermodulation_dbm(time, voltage, HIGH, LOW, SPAN)
