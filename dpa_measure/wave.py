"""Averages and samples of unevenly stepped transient waveforms."""

import numpy as np

from .wrdata import BadData


def average(time, value, start, stop):
    """Time average of value between start and stop, linear between points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise BadData(f"the window {start:.4g} to {stop:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def level_at(time, value, when):
    """The waveform's value at one instant."""
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise BadData(f"{when:.4g} s lies outside the record")
    return float(np.interp(when, time, value))


def code_at(time, bits, when, threshold):
    """The number that logic levels spell at one instant, most significant bit first."""
    code = 0
    for bit in bits:
        code = 2 * code + (level_at(time, bit, when) > threshold)
    return code


def first_fall_through_zero(points):
    """Abscissa where a series of (x, y) pairs, in sweep order, first falls through zero.

    Linear between the two points that straddle it. A series that starts below zero or never
    reaches it has no such point, and is refused.
    """
    points = [(float(x), float(y)) for x, y in points]
    if len(points) < 2 or not all(np.isfinite(points).ravel()):
        raise BadData("a sweep needs two or more finite points")
    if points[0][1] < 0:
        raise BadData(f"the sweep is already below zero at its first point, {points[0][0]:.4g}")
    for (x_low, y_low), (x_high, y_high) in zip(points, points[1:]):
        if y_low >= 0 > y_high:
            return x_low + (x_high - x_low) * y_low / (y_low - y_high)
    raise BadData(f"the sweep does not fall through zero up to {points[-1][0]:.4g}")
