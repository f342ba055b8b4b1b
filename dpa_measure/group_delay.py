"""Group delay of a transfer function sampled over frequency."""

import numpy as np

from .wrdata import BadData


def group_delay(frequency, transfer):
    """Group delay in seconds, -d(phase)/d(omega), at each frequency (Hz).

    The phase is unwrapped between neighbouring points, so the sweep must be
    fine enough that it moves less than half a turn from one point to the next.
    Central differences inside the sweep, one-sided at its ends.
    """
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(transfer, complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape:
        raise BadData("frequency and transfer function differ in shape")
    if len(frequency) < 3:
        raise BadData("group delay needs three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise BadData("a value is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise BadData("the frequencies do not rise")
    if np.any(np.abs(transfer) == 0):
        raise BadData("the transfer function is zero at a point, so it has no phase")
    phase = np.unwrap(np.angle(transfer))
    return -np.gradient(phase, 2 * np.pi * frequency)


def in_band(frequency, transfer, low, high):
    """Frequencies and group delay from low to high, which the sweep must cover."""
    frequency = np.asarray(frequency, float)
    delay = group_delay(frequency, transfer)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BadData(f"the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz and misses {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise BadData(f"fewer than two points between {low:.4g} and {high:.4g} Hz")
    return frequency[inside], delay[inside]
