"""Loop gain from a double injection at one break point, and its phase margin."""

import numpy as np

from .wrdata import BadData


def middlebrook(voltage_gain, current_gain):
    """Loop gain T from Middlebrook's two injections at the same point, over frequency.

    voltage_gain is Tv, the return-side voltage over the forward-side voltage (sign
    turned) with a series voltage injection; current_gain is Ti, the return-side current
    over the forward-side current (sign turned) with a shunt current injection.
    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances at the break.
    """
    tv, ti = np.asarray(voltage_gain, complex), np.asarray(current_gain, complex)
    if tv.shape != ti.shape or tv.size < 2:
        raise BadData("the two injections differ in length or are too short")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise BadData("an injection result is not finite")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """Least phase margin in degrees over every fall of |T| through 1, and its frequency.

    T must be a negative-feedback loop gain (phase between 0 and -90 degrees at the lowest
    frequency) that starts above 1 and ends below 1 within the sweep.
    """
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2:
        raise BadData("frequency and loop gain differ in length or are too short")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop_gain)):
        raise BadData("the frequencies do not rise, or a loop gain is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise BadData(f"|T| runs from {magnitude[0]:.3g} to {magnitude[-1]:.3g} and does not fall through 1 in the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 135:
        raise BadData(f"the loop gain's phase is {phase[0]:.0f} degrees at the lowest frequency, not negative feedback")
    phase -= 360 * np.round(phase[0] / 360)
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    margins = []
    for k in falls:
        # log-log interpolation of |T|, linear in log f for the phase
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossing = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), crossing))
    return min(margins)
