"""Wake-up and request timing read from the whole-IP transient."""

import numpy as np

from .logic import crossings
from .wrdata import BadData


def settling_time(time, value, start, stop, target, tolerance):
    """Time from start until value last leaves the band target +- tolerance * |target|, up to stop.

    The value must be inside the band at stop, or the record shows no settling.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise BadData(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    if not tolerance > 0 or target == 0:
        raise BadData("the band needs a nonzero target and a positive tolerance")
    band = tolerance * abs(target)
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], value[inside]
    outside = np.abs(values - target) > band
    if not len(values) or outside[-1]:
        raise BadData(f"the value is still outside {100 * tolerance:g} % of {target:.4g} at {stop:.4g} s")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    # linear between the last point outside and the first inside
    edge = target + np.sign(values[last] - target) * band
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def edges_between(time, clock, start, stop, level):
    """Rising clock edges after start, up to and including stop."""
    edges = crossings(time, clock, level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def first_after(times, when, what):
    """The first of times after when."""
    later = np.asarray(times, float)
    later = later[later > when]
    if not len(later):
        raise BadData(f"no {what} after {when:.4g} s")
    return float(later[0])
