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


def test_settling_tone_stays_out_of_a_product_two_bins_away():
    # a tone that starts 3 % low and settles within the first few percent of the span, and a
    # product 80 dB below it; a plain transform reads the product 13 dB high
    time = np.linspace(0, SPAN, 200001)
    level = 1 - 0.03 * np.exp(-time / (SPAN / 50))
    voltage = level * np.cos(2 * np.pi * LOW * time) + 1e-4 * np.cos(2 * np.pi * (2 * LOW - HIGH) * time)
    peaks = linearity.tone_peaks(time, voltage, [LOW, 2 * LOW - HIGH], SPAN)
    assert abs(peaks[0]) == pytest.approx(1.0, rel=1e-3)
    assert 20 * np.log10(abs(peaks[1]) / 1e-4) == pytest.approx(0.0, abs=1.0)


def test_tones_one_bin_apart_are_refused():
    time = np.linspace(0, SPAN, 100001)
    with pytest.raises(BadData):
        linearity.tone_peaks(time, np.cos(2 * np.pi * LOW * time), [LOW, LOW + 1 / SPAN], SPAN)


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


def test_two_tone_levels_known_drive_and_products():
    # 0.2 V open circuit per tone behind 50 ohm is -10 dBm available; 0.5 V peak out is 3.98 dBm
    time = np.linspace(0, SPAN, 200001)
    source = 0.2 * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    output = (0.5 * np.cos(2 * np.pi * LOW * time) + 0.5 * np.cos(2 * np.pi * HIGH * time)
              + 0.005 * np.cos(2 * np.pi * (2 * HIGH - LOW) * time) + 0.001 * np.cos(2 * np.pi * (2 * LOW - HIGH) * time))
    available, fundamental, third = linearity.two_tone_levels(time, output, source, LOW, HIGH, SPAN)
    assert available == pytest.approx(-10.0, abs=0.01)
    assert fundamental == pytest.approx(3.98, abs=0.01)
    # the worse product, on either side
    assert third == pytest.approx(fundamental - 40, abs=0.01)
    swapped = (0.5 * np.cos(2 * np.pi * LOW * time) + 0.5 * np.cos(2 * np.pi * HIGH * time)
               + 0.001 * np.cos(2 * np.pi * (2 * HIGH - LOW) * time) + 0.005 * np.cos(2 * np.pi * (2 * LOW - HIGH) * time))
    assert linearity.two_tone_levels(time, swapped, source, LOW, HIGH, SPAN)[2] == pytest.approx(third, abs=0.01)


def test_two_tone_levels_refuse_a_short_record():
    time = np.linspace(0, SPAN / 2, 1001)
    with pytest.raises(BadData):
        linearity.two_tone_levels(time, np.cos(time), np.cos(time), LOW, HIGH, SPAN)
