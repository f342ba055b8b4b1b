"""One-tone drives: input and output power, gain compression, P1dB and power-added efficiency."""

import numpy as np

from . import tone
from .wrdata import BadData


def drive_levels(time, output, source, frequency, periods):
    """Available input power and output power (dBm) of one drive, over its last whole periods."""
    input_dbm = tone.available_dbm(tone.amplitude(time, source, frequency, periods))
    output_dbm = tone.power_dbm(tone.amplitude(time, output, frequency, periods))
    return input_dbm, output_dbm


def drive_point(time, output, source, vcc_current, vddl_current, vcc, vddl, frequency, periods):
    """Available input (dBm), output (dBm) and DC power of both supplies (W) of one drive.

    The supply currents are ngspice's source currents, which are negative when the
    source delivers power. All three are taken over the same last whole periods.
    """
    input_dbm, output_dbm = drive_levels(time, output, source, frequency, periods)
    time = np.asarray(time, float)
    window = time >= time[-1] - periods / frequency
    dc_watts = -(vcc * np.mean(np.asarray(vcc_current, float)[window])
                 + vddl * np.mean(np.asarray(vddl_current, float)[window]))
    if not dc_watts > 0:
        raise BadData(f"the supplies deliver {dc_watts:.3g} W")
    return input_dbm, output_dbm, float(dc_watts)


def drive_sweep(input_dbm, output_dbm, *more):
    """Drives sorted by input power, with every column checked for length and finite values."""
    columns = [np.asarray(values, float) for values in (input_dbm, output_dbm) + more]
    if len({len(values) for values in columns}) != 1 or len(columns[0]) < 2:
        raise BadData("a sweep needs two or more drives, each with every value")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise BadData("a value of the sweep is not finite")
    order = np.argsort(columns[0])
    columns = [values[order] for values in columns]
    if np.any(np.diff(columns[0]) <= 0):
        raise BadData("two drives have the same input power")
    return columns


def compression_at(target_dbm, input_dbm, output_dbm):
    """Compression in dB where the output reaches target_dbm.

    The gain at the weakest drive is taken as small-signal. The gain curve
    against output power is interpolated linearly at the target, which must lie
    inside the drives that were run.
    """
    input_dbm, output_dbm = drive_sweep(input_dbm, output_dbm)
    if np.any(np.diff(output_dbm) <= 0):
        raise BadData("the output does not rise with the drive")
    if not output_dbm[0] <= target_dbm <= output_dbm[-1]:
        raise BadData(f"{target_dbm} dBm lies outside the outputs run, {output_dbm[0]:.3g} to {output_dbm[-1]:.3g} dBm")
    gain = output_dbm - input_dbm
    return float(gain[0] - np.interp(target_dbm, output_dbm, gain))


def output_at_compression(input_dbm, output_dbm, compression_db=1.0):
    """Output power (dBm) where the gain has fallen compression_db below its value at the weakest drive.

    The first crossing is taken, linear between drives. A sweep that never
    compresses that far raises.
    """
    input_dbm, output_dbm = drive_sweep(input_dbm, output_dbm)
    drop = (output_dbm[0] - input_dbm[0]) - (output_dbm - input_dbm)
    beyond = np.nonzero(drop >= compression_db)[0]
    if len(beyond) == 0:
        raise BadData(f"the gain falls {drop.max():.3g} dB at most, short of {compression_db} dB")
    k = beyond[0]
    if k == 0:
        raise BadData("the weakest drive is already compressed")
    share = (compression_db - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(output_dbm[k - 1] + share * (output_dbm[k] - output_dbm[k - 1]))


def at_output(target_dbm, input_dbm, output_dbm, values):
    """A quantity of each drive, linear in output power where the output first reaches target_dbm.

    The output must rise with the drive up to the target.
    """
    input_dbm, output_dbm, values = drive_sweep(input_dbm, output_dbm, values)
    if not output_dbm[0] <= target_dbm <= output_dbm[-1]:
        raise BadData(f"{target_dbm} dBm lies outside the outputs run, {output_dbm[0]:.3g} to {output_dbm[-1]:.3g} dBm")
    k = int(np.nonzero(output_dbm >= target_dbm)[0][0])
    if k == 0:
        return float(values[0])
    if np.any(np.diff(output_dbm[: k + 1]) <= 0):
        raise BadData("the output does not rise with the drive below the target")
    share = (target_dbm - output_dbm[k - 1]) / (output_dbm[k] - output_dbm[k - 1])
    return float(values[k - 1] + share * (values[k] - values[k - 1]))


def pae_pct(output_dbm, input_dbm, dc_watts):
    """Power-added efficiency in percent, with the DC power of both supplies; arrays give one a drive."""
    output_dbm, input_dbm, dc_watts = (np.asarray(values, float) for values in (output_dbm, input_dbm, dc_watts))
    if output_dbm.shape != input_dbm.shape or output_dbm.shape != dc_watts.shape:
        raise BadData("input, output and DC power differ in length")
    if np.any(dc_watts <= 0):
        raise BadData("the DC power must be positive")
    watts = lambda dbm: 1e-3 * 10 ** (dbm / 10)
    efficiency = 100 * (watts(output_dbm) - watts(input_dbm)) / dc_watts
    return float(efficiency) if efficiency.ndim == 0 else efficiency
