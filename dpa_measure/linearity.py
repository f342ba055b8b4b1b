"""Two-tone intercept from drive sweeps, and the transient step that the readings need."""

import numpy as np

from .tone import power_dbm
from .wrdata import BadData

# Points per period of the highest frequency read. Third-order products 60 to 70 dB under
# their tones need 80, so that ngspice holds the step and the figure stays within 0.05 dB of a
# run at half the step. A one-tone reading of a fundamental moved 0.01 dB from 33 to 80 points.
PRODUCT_POINTS = 80
TONE_POINTS = 40
# share of the steps that ngspice may shorten below the cap inside the window read
SHORTENED_SHARE = 0.02


def step_for(highest, points=PRODUCT_POINTS):
    """Transient step (s) for a record whose highest frequency read is highest (Hz)."""
    if not highest > 0 or not points > 0:
        raise BadData("the highest frequency and the points per period must be positive")
    return 1 / (points * highest)


def held_step(time, span, highest, points=PRODUCT_POINTS, even=False):
    """Largest step (s) of the last span seconds of a transient, checked against the highest frequency read.

    The step must be no coarser than step_for(highest, points). With even, ngspice must also have
    held the step at its cap: where its own error control shortens the steps, they come out
    uneven, which at 9 GHz raised the floor of empty bins from -113 to -82 dBm, above weak
    third-order products. A one-tone reading of a fundamental does not need that.
    """
    time = np.asarray(time, float)
    if len(time) < 4 or not np.all(np.isfinite(time)):
        raise BadData("the record's time is too short or not finite")
    steps = np.diff(time[time >= time[-1] - span * (1 + 1e-9)])
    if len(steps) < 3 or np.any(steps <= 0):
        raise BadData("the record's time does not rise over the span read")
    largest = float(steps.max())
    limit = step_for(highest, points)
    if largest > limit * (1 + 1e-4):
        raise BadData(f"the step is {largest * 1e12:.4g} ps, coarser than {limit * 1e12:.4g} ps "
                      f"({points} points a period at {highest / 1e9:.4g} GHz)")
    shortened = float(np.mean(steps < 0.99 * largest))
    if even and shortened > SHORTENED_SHARE:
        raise BadData(f"ngspice shortened {100 * shortened:.3g} % of the steps below {largest * 1e12:.4g} ps, "
                      "so its error control and not the cap set them")
    return largest


def tone_peaks(time, voltage, frequencies, span, samples=None):
    """Complex peak amplitudes of several tones over the last `span` seconds of a record.

    Every tone must make a whole number of periods in the span, and any two must lie two or
    more bins (1/span) apart. The record is resampled on an even grid first, because ngspice
    steps unevenly. A Hann window keeps a fundamental whose level still drifts after the drive
    is switched on out of a product's bin, which the plain transform does not.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    frequencies = np.asarray(frequencies, float)
    if len(time) != len(voltage) or len(time) < 4:
        raise BadData("time and voltage differ in length or are too short")
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise BadData(f"the record is {time[-1] - time[0]:.4g} s long, shorter than {span:.4g} s")
    cycles = frequencies * span
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise BadData("a tone does not make a whole number of periods in the span")
    bins = np.round(cycles)
    if np.any(np.abs(bins[:, None] - bins[None, :])[~np.eye(len(bins), dtype=bool)] < 2):
        raise BadData("two tones lie less than two bins apart, so the window would mix them")
    count = samples or int(8 * np.max(cycles)) + 16
    grid = time[-1] - span + np.arange(count) * (span / count)
    samples = np.interp(grid, time, voltage)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.array([2 * np.sum(window * samples * np.exp(-2j * np.pi * f * (grid - grid[0]))) / np.sum(window)
                     for f in frequencies])


def intermodulation_dbm(time, voltage, low, high, span, resistance=50.0):
    """Power of each fundamental and of the worse third-order product, in dBm, for tones at low and high."""
    if not high > low > 0:
        raise BadData("the tones must be positive and high above low")
    peaks = tone_peaks(time, voltage, [low, high, 2 * low - high, 2 * high - low], span)
    fundamental = 0.5 * (power_dbm(peaks[0], resistance) + power_dbm(peaks[1], resistance))
    third = max(power_dbm(peaks[2], resistance), power_dbm(peaks[3], resistance))
    return fundamental, third


def two_tone_levels(time, output, source, low, high, span, resistance=50.0):
    """Available input power of each tone, output power of each fundamental and of the worse
    third-order product (all dBm) of one two-tone drive.

    source is the open-circuit voltage of the two tones in series behind the 50 ohm source
    resistance. Both input and output figures are means of the two tones.
    """
    sources = tone_peaks(time, source, [low, high], span)
    available = 0.5 * sum(power_dbm(peak / 2, resistance) for peak in sources)
    fundamental, third = intermodulation_dbm(time, output, low, high, span, resistance)
    return available, fundamental, third


def intercept_dbm(input_dbm, fundamental_dbm, third_dbm):
    """Output third-order intercept, extrapolated by lines of slope 1 and 3 fitted to the drives.

    Also returns the third-order product's own slope against the drive, which is 3 for a
    cubic law and tells how far the extrapolation can be trusted.
    """
    input_dbm, fundamental_dbm, third_dbm = (np.asarray(a, float) for a in (input_dbm, fundamental_dbm, third_dbm))
    if not (len(input_dbm) == len(fundamental_dbm) == len(third_dbm)) or len(input_dbm) < 2:
        raise BadData("the intercept needs two or more drives, each with both products")
    if not np.all(np.isfinite(np.concatenate([input_dbm, fundamental_dbm, third_dbm]))):
        raise BadData("a drive or a product is not finite")
    if len(set(input_dbm)) < 2:
        raise BadData("the drives are all the same")
    gain = np.mean(fundamental_dbm - input_dbm)
    offset = np.mean(third_dbm - 3 * input_dbm)
    slope = float(np.polyfit(input_dbm, third_dbm, 1)[0])
    return float(gain + (gain - offset) / 2), slope


def intercept_at_drive(fundamental_dbm, third_dbm):
    """Output third-order intercept (dBm) from one drive's fundamental and product, each per tone.

    It is the intercept of lines of slope 1 and 3 through that drive, so it needs products
    that grow as the cube of the drive there.
    """
    fundamental_dbm, third_dbm = float(fundamental_dbm), float(third_dbm)
    if not np.isfinite(fundamental_dbm) or not np.isfinite(third_dbm):
        raise BadData("a fundamental or a product is not finite")
    if third_dbm >= fundamental_dbm:
        raise BadData("the product is not below its fundamental")
    return fundamental_dbm + (fundamental_dbm - third_dbm) / 2
