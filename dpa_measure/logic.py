"""Digital events read from analog waveforms."""

import numpy as np

from .wrdata import BadData


def crossings(time, voltage, level, rising=True):
    """Times at which the waveform crosses level, rising or falling, linear between points."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    above = voltage > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - voltage[edges]) / (voltage[edges + 1] - voltage[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def cycles_to_done(time, clock, reset_n, done, level):
    """Rising clock edges after reset release, up to and including the one that raised done."""
    released = crossings(time, reset_n, level)
    if not len(released):
        raise BadData("reset is never released")
    finished = crossings(time, done, level)
    finished = finished[finished > released[-1]]
    if not len(finished):
        raise BadData("done never rises after reset release")
    edges = crossings(time, clock, level)
    return int(np.count_nonzero((edges > released[-1]) & (edges <= finished[0])))
