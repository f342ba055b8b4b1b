"""Two-port figures from ngspice's sp analysis: band edges, worst values and stability."""

from pathlib import Path

import numpy as np
import skrf

from .group_delay import in_band
from .wrdata import BadData, read

BAND = (3e9, 10e9)
STABILITY_BAND = (0.1e9, 50e9)
# above the low edge, where mu is only 1/|S22| of the nearly lossless output network
INNER_STABILITY_BAND = (0.5e9, 50e9)
# where the amplifier has gain enough for an oscillation to matter
GAIN_FLOOR_DB = -20


def network(frequency, s11, s21, s12, s22):
    """A scikit-rf two-port from the four parameters over frequency (Hz)."""
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def read_network(path):
    """The file written by `wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2`."""
    frequency, (s11, s21, s12, s22) = read(path, 4, complex_values=True)
    return network(frequency, s11, s21, s12, s22)


CORNERS = ("tt", "slow", "slow_cold", "fast")


def read_corners(folder, corners=CORNERS):
    """The sp bench's network at each corner of a run folder, each checked by figures()."""
    networks = {corner: read_network(Path(folder) / corner / "sp.sdata") for corner in corners}
    for net in networks.values():
        figures(net)
    return networks


def mu(net):
    """Edwards-Sinsky mu seen from port 1: 1 or more means unconditionally stable."""
    s11, s21, s12, s22 = net.s[:, 0, 0], net.s[:, 1, 0], net.s[:, 0, 1], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def _covers(net, low, high):
    f = net.f
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise BadData(f"the sweep runs from {f[0]:.4g} to {f[-1]:.4g} Hz and misses {low:.4g} to {high:.4g} Hz")


def _within(net, low, high):
    _covers(net, low, high)
    f = net.f
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise BadData(f"fewer than two points between {low:.4g} and {high:.4g} Hz")
    return inside


def db_at(net, row, column, frequency):
    """|S| in dB at one frequency, linear between the two nearest points."""
    _covers(net, frequency, frequency)
    return float(np.interp(frequency, net.f, net.s_db[:, row, column]))


def figures(net):
    """The sp bench's figures: worst S21, S22 and S11 over the band, S21 at 6 GHz, the spread of
    S21's group delay over the band, and the least mu over the whole sweep, above 0.5 GHz and
    where S21 is above -20 dB."""
    band = _within(net, *BAND)
    wide = _within(net, *STABILITY_BAND)
    inner = _within(net, *INNER_STABILITY_BAND)
    stability = mu(net)
    gain = wide & (net.s_db[:, 1, 0] > GAIN_FLOOR_DB)
    if not gain.any():
        raise BadData(f"S21 is nowhere above {GAIN_FLOOR_DB} dB")
    _, delay = in_band(net.f, net.s[:, 1, 0], *BAND)
    return {
        "gd_var_ps": float(1e12 * (delay.max() - delay.min())),
        "mu_gain_min": float(stability[gain].min()),
        "mu_gain_min_ghz": float(net.f[gain][np.argmin(stability[gain])] / 1e9),
        "s21_min_db": float(net.s_db[band, 1, 0].min()),
        "s22_max_db": float(net.s_db[band, 1, 1].max()),
        "s11_max_db": float(net.s_db[band, 0, 0].max()),
        "s21_6g_db": db_at(net, 1, 0, 6e9),
        "mu_min": float(stability[wide].min()),
        "mu_inner_min": float(stability[inner].min()),
        "mu_inner_min_ghz": float(net.f[inner][np.argmin(stability[inner])] / 1e9),
    }
