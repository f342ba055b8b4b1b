import numpy as np
import pytest

from dpa_measure import modes
from dpa_measure.wrdata import BadData


def lag(tau, target=24e-3):
    time = np.linspace(0, 2e-6, 20001)
    return time, target * (1 - np.exp(-time / tau))


def test_first_order_lag_settles_in_about_four_point_six_time_constants():
    time, current = lag(100e-9)
    settled = modes.settling_time(time, current, 0, 2e-6, 24e-3, 0.01)
    assert settled == pytest.approx(100e-9 * np.log(100), rel=1e-3)


def test_settling_is_timed_from_start():
    time, current = lag(100e-9)
    shifted = np.concatenate([[0], time + 1e-6])
    held = np.concatenate([[0], current])
    settled = modes.settling_time(shifted, held, 1e-6, 3e-6, 24e-3, 0.01)
    assert settled == pytest.approx(460.5e-9, rel=1e-3)


def test_overshoot_counts_until_it_returns_inside_the_band():
    time = np.linspace(0, 1e-6, 10001)
    current = 24e-3 * (1 + 0.05 * np.exp(-time / 50e-9))
    settled = modes.settling_time(time, current, 0, 1e-6, 24e-3, 0.01)
    assert settled == pytest.approx(50e-9 * np.log(5), rel=1e-3)


def test_a_value_still_outside_the_band_at_the_end_is_refused():
    time, current = lag(1e-6)
    with pytest.raises(BadData):
        modes.settling_time(time, current, 0, 2e-6, 24e-3, 0.01)


def test_a_window_outside_the_record_is_refused():
    time, current = lag(100e-9)
    with pytest.raises(BadData):
        modes.settling_time(time, current, 0, 3e-6, 24e-3, 0.01)


def clock(periods, period=100e-9):
    time = np.arange(0, periods * period, period / 20)
    return time, np.where((time % period) >= period / 2, 1.2, 0.0)


def test_edges_between_counts_rising_edges_only():
    time, wave = clock(20)
    # rising edges near 50, 150, ... ns: after 120 ns and up to 560 ns, five of them
    assert modes.edges_between(time, wave, 120e-9, 560e-9, 0.6) == 5


def test_edges_between_is_zero_for_an_empty_span():
    time, wave = clock(20)
    assert modes.edges_between(time, wave, 160e-9, 240e-9, 0.6) == 0


def test_first_after_refuses_when_nothing_follows():
    assert modes.first_after([1.0, 2.0, 3.0], 1.5, "edge") == 2.0
    with pytest.raises(BadData):
        modes.first_after([1.0, 2.0], 2.5, "edge")
