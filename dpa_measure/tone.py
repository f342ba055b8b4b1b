"""Power of one tone in a transient waveform, by FFT over whole periods."""

import numpy as np

from .wrdata import BadData


def amplitude(time, voltage, frequency, periods, points_per_period=64):
    """Complex peak amplitude of the tone at frequency, over the last whole periods of the record.

    ngspice steps unevenly, so the record is first resampled on an even grid
    that holds exactly `periods` periods.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if len(time) != len(voltage) or len(time) < 4:
        raise BadData("time and voltage differ in length or are too short")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise BadData(f"the record holds {(time[-1] - time[0]) * frequency:.3g} periods, fewer than {periods}")
    count = periods * points_per_period
    grid = time[-1] - span + np.arange(count) * (span / count)
    samples = np.interp(grid, time, voltage)
    spectrum = np.fft.rfft(samples) / count
    return 2 * spectrum[periods]


def power_dbm(peak, resistance=50.0):
    """Average power in dBm of a sine of this complex peak amplitude across a resistance."""
    watts = np.abs(peak) ** 2 / (2 * resistance)
    if watts <= 0:
        raise BadData("the tone has no power")
    return float(10 * np.log10(watts / 1e-3))


def available_dbm(source_peak, resistance=50.0):
    """Available power of a source of this open-circuit peak voltage behind a resistance."""
    return power_dbm(source_peak / 2, resistance)
