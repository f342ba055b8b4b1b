"""Gain compression at a target output power, and power-added efficiency."""

import numpy as np

from .wrdata import BadData


def compression_at(target_dbm, input_dbm, output_dbm):
    """Compression in dB where the output reaches target_dbm.

    The gain at the weakest drive is taken as small-signal. The gain curve
    against output power is interpolated linearly at the target, which must lie
    inside the drives that were run.
    """
    input_dbm, output_dbm = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    if len(input_dbm) != len(output_dbm) or len(input_dbm) < 2:
        raise BadData("compression needs two or more drive levels, each with an output")
    order = np.argsort(input_dbm)
    input_dbm, output_dbm = input_dbm[order], output_dbm[order]
    if np.any(np.diff(output_dbm) <= 0):
        raise BadData("the output does not rise with the drive")
    if not output_dbm[0] <= target_dbm <= output_dbm[-1]:
        raise BadData(f"{target_dbm} dBm lies outside the outputs run, {output_dbm[0]:.3g} to {output_dbm[-1]:.3g} dBm")
    gain = output_dbm - input_dbm
    return float(gain[0] - np.interp(target_dbm, output_dbm, gain))


def at_output(target_dbm, output_dbm, values):
    """Any quantity measured at each drive, interpolated where the output reaches target_dbm."""
    output_dbm = np.asarray(output_dbm, float)
    order = np.argsort(output_dbm)
    if not output_dbm[order][0] <= target_dbm <= output_dbm[order][-1]:
        raise BadData(f"{target_dbm} dBm lies outside the outputs run")
    return float(np.interp(target_dbm, output_dbm[order], np.asarray(values, float)[order]))


def pae_pct(output_dbm, input_dbm, dc_watts):
    """Power-added efficiency in percent, with the DC power of both supplies."""
    if dc_watts <= 0:
        raise BadData("the DC power must be positive")
    watts = lambda dbm: 1e-3 * 10 ** (dbm / 10)
    return float(100 * (watts(output_dbm) - watts(input_dbm)) / dc_watts)
