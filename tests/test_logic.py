import numpy as np
import pytest

from dpa_measure import logic
from dpa_measure.wrdata import BadData

LEVEL = 0.6


def waveforms(done_edge=50, release=1.07e-6):
    time = np.arange(0, 8e-6, 0.5e-9)
    clock = np.where((time % 100e-9) < 50e-9, 1.2, 0.0)
    reset_n = np.where(time > release, 1.2, 0.0)
    edges = np.arange(0, 8e-6, 100e-9)
    after = edges[edges > release]
    done = np.where(time > after[done_edge - 1] + 2e-9, 1.2, 0.0)
    return time, clock, reset_n, done


def test_counts_rising_edges_to_done():
    assert logic.cycles_to_done(*waveforms(), LEVEL) == 50
    assert logic.cycles_to_done(*waveforms(done_edge=7), LEVEL) == 7


def test_falling_edges_give_another_count():
    time, clock, reset_n, done = waveforms()
    assert logic.cycles_to_done(time, 1.2 - clock, reset_n, done, LEVEL) == 49


def test_crossings_both_ways():
    time = np.linspace(0, 1, 101)
    wave = np.interp(time, [0, 0.3, 0.6, 1], [0, 1, 0, 1])
    assert logic.crossings(time, wave, 0.5) == pytest.approx([0.15, 0.8])
    assert logic.crossings(time, wave, 0.5, rising=False) == pytest.approx([0.45])


def test_done_or_release_missing():
    time, clock, reset_n, done = waveforms()
    with pytest.raises(BadData):
        logic.cycles_to_done(time, clock, reset_n, 0 * done, LEVEL)
    with pytest.raises(BadData):
        logic.cycles_to_done(time, clock, 0 * reset_n, done, LEVEL)
