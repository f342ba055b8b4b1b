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


def stepped(step, length=6e-9, shortened=()):
    """Times of a transient at a fixed step, with some steps cut in two as ngspice's error control does."""
    time = list(np.arange(0, length + step / 2, step))
    for k in shortened:
        time.append(time[k] + step / 3)
    return np.sort(time)


def test_step_for_the_highest_product():
    # 2f2 - f1 = 6.6 GHz at 80 points a period
    assert linearity.step_for(6.6e9) == pytest.approx(1.8939e-12, rel=1e-4)
    assert linearity.step_for(6.6e9, 160) == pytest.approx(linearity.step_for(6.6e9) / 2)


def test_held_step_accepts_the_step_and_a_finer_one():
    step = linearity.step_for(9.6e9)
    assert linearity.held_step(stepped(step), 5e-9, 9.6e9, even=True) == pytest.approx(step, rel=1e-6)
    assert linearity.held_step(stepped(step / 2), 5e-9, 9.6e9, even=True) == pytest.approx(step / 2, rel=1e-6)


def test_held_step_refuses_a_coarse_step():
    # the 3 ps step at tones of 8.8 and 9.2 GHz is 35 points a period of 9.6 GHz
    with pytest.raises(BadData):
        linearity.held_step(stepped(3e-12), 5e-9, 9.6e9)
    # the step of the low product read for the high one
    with pytest.raises(BadData):
        linearity.held_step(stepped(linearity.step_for(5.4e9)), 5e-9, 6.6e9)


def test_held_step_refuses_uneven_steps_only_when_asked():
    step = linearity.step_for(9.6e9)
    uneven = stepped(step, shortened=range(1000, 4000, 20))
    assert linearity.held_step(uneven, 5e-9, 9.6e9) == pytest.approx(step, rel=1e-6)
    with pytest.raises(BadData):
        linearity.held_step(uneven, 5e-9, 9.6e9, even=True)
    # a few short steps, as at the end of a run, are taken
    assert linearity.held_step(stepped(step, shortened=(4000,)), 5e-9, 9.6e9, even=True) == pytest.approx(step, rel=1e-6)


def test_held_step_refuses_a_garbled_record():
    step = linearity.step_for(6.6e9)
    time = stepped(step)
    with pytest.raises(BadData):
        linearity.held_step(time[::-1], 5e-9, 6.6e9)
    time[-10] = np.nan
    with pytest.raises(BadData):
        linearity.held_step(time, 5e-9, 6.6e9)
    with pytest.raises(BadData):
        linearity.held_step(stepped(step)[:3], 5e-9, 6.6e9)
    with pytest.raises(BadData):
        linearity.step_for(0.0)


def test_intercept_read_at_the_step_of_9_ghz():
    # a cubic law sampled at 80 points a period of 2f2 - f1, read over the last 5 ns of 6 ns
    low, high, cubic = 8.8e9, 9.2e9, 0.5
    time = stepped(linearity.step_for(2 * high - low))
    drives, fundamentals, thirds = [], [], []
    for amplitude in (0.01, 0.03):
        x = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
        fundamental, third = linearity.intermodulation_dbm(time, x - cubic * x ** 3, low, high, 5e-9)
        drives.append(10 * np.log10(amplitude ** 2 / 100 / 1e-3))
        fundamentals.append(fundamental)
        thirds.append(third)
    intercept, slope = linearity.intercept_dbm(drives, fundamentals, thirds)
    assert intercept == pytest.approx(10 * np.log10((4 / (3 * cubic)) / 100 / 1e-3), abs=0.02)
    assert slope == pytest.approx(3.0, abs=0.01)


def test_intercept_at_one_drive():
    # a fundamental of -7 dBm and a product 60 dB under it put the intercept 30 dB above it
    assert linearity.intercept_at_drive(-7.0, -67.0) == pytest.approx(23.0)
    # the same cubic law read at one drive and over two gives one intercept
    drives, fundamentals, thirds = [-20.0, -10.0], np.array([-8.0, 2.0]), np.array([-70.0, -40.0])
    assert linearity.intercept_at_drive(fundamentals[0], thirds[0]) == pytest.approx(
        linearity.intercept_dbm(drives, fundamentals, thirds)[0])
    with pytest.raises(BadData):
        linearity.intercept_at_drive(-67.0, -7.0)
    with pytest.raises(BadData):
        linearity.intercept_at_drive(float("nan"), -67.0)
