import numpy as np
import pytest

from dpa_measure import loop
from dpa_measure.wrdata import BadData

FREQUENCY = np.logspace(3, 9, 601)


def integrator_with_pole(frequency, pole_hz):
    """K / (s (1 + s/p)) with K = p sqrt(2): |T| = 1 exactly at the pole, where the margin is 45 degrees."""
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * pole_hz
    return pole * np.sqrt(2) / (s * (1 + s / pole))


def test_margin_of_a_known_loop():
    margin, crossing = loop.phase_margin(FREQUENCY, integrator_with_pole(FREQUENCY, 1e6))
    assert margin == pytest.approx(45, abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_single_pole_has_ninety_degrees():
    s = 2j * np.pi * FREQUENCY
    margin, crossing = loop.phase_margin(FREQUENCY, 2 * np.pi * 1e6 / s)
    assert margin == pytest.approx(90, abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.01)


def two_crossings(first_phase, second_phase):
    """|T| falls through 1 near 50 kHz, rises to 3 at 1 MHz and falls through 1 again near 4 MHz."""
    log_f = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(log_f, [3, 5.2, 6, 9], [1, -0.3, 0.5, -2])
    phase = np.interp(log_f, [3, 4.5, 5.5, 6.5, 6.8, 9], [-5, first_phase, first_phase, second_phase, second_phase, -200])
    return magnitude * np.exp(1j * np.radians(phase))


def test_least_of_two_crossings_in_either_order():
    margin, crossing = loop.phase_margin(FREQUENCY, two_crossings(-40, -150))
    assert margin == pytest.approx(30, abs=0.5)
    assert 2e6 < crossing < 1e7
    margin, crossing = loop.phase_margin(FREQUENCY, two_crossings(-150, -40))
    assert margin == pytest.approx(30, abs=0.5)
    assert 3e4 < crossing < 1e5


def test_middlebrook_recovers_the_loop_gain():
    # return side: -A v_gate behind Zd; forward side: Zg
    a = 200 / (1 + 1j * FREQUENCY / 1e4)
    zd = 5e4 / (1 + 1j * FREQUENCY / 1e5)
    zg = 1 / (2j * np.pi * FREQUENCY * 1e-12) + 100
    tv = a + zd / zg
    ti = (a + 1) * zg / zd
    expected = a * zg / (zd + zg)
    assert np.allclose(loop.middlebrook(tv, ti), expected, rtol=1e-9)
    # swapping the injections is not the same loop
    assert not np.allclose(loop.middlebrook(-tv, ti), expected, rtol=1e-3)


def test_positive_feedback_refused():
    with pytest.raises(BadData):
        loop.phase_margin(FREQUENCY, -1e3 / (1 + 1j * FREQUENCY / 1e4))


def test_no_crossing_or_garbled_input_fails():
    with pytest.raises(BadData):
        loop.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10.0))
    with pytest.raises(BadData):
        loop.phase_margin(FREQUENCY[:-1], integrator_with_pole(FREQUENCY, 1e6))
    gain = integrator_with_pole(FREQUENCY, 1e6)
    gain[5] = np.nan
    with pytest.raises(BadData):
        loop.phase_margin(FREQUENCY, gain)
    with pytest.raises(BadData):
        loop.middlebrook([1, 2, 3], [1, 2])
