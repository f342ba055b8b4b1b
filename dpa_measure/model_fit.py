"""Parameters of the dpa_amp Verilog-A model from transistor runs, and the model's own equations."""

import math

import numpy as np
from scipy import optimize

from .wrdata import BadData

Z0 = 50.0
IREF_NOMINAL = 50e-6
COMPRESSION_SMOOTHNESS = 2.0


def _finite(name, *arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise BadData(f"{name}: an input is empty or not finite")


def port_fit(frequency, impedance, band):
    """A resistor in parallel with a capacitor (ohm, fF) fitted to a port's impedance over the band.

    The conductance is the band's mean and the capacitance a least-squares fit of the
    susceptance through zero. A negative capacitance is taken as none.
    """
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    _finite("port_fit", frequency, impedance)
    if len(frequency) != len(impedance):
        raise BadData("port_fit: frequency and impedance differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise BadData("port_fit: fewer than three points in the band")
    admittance = 1 / impedance[inside]
    omega = 2 * np.pi * frequency[inside]
    conductance = float(np.mean(admittance.real))
    if conductance <= 0:
        raise BadData("port_fit: the port's conductance is not positive")
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega ** 2))
    return 1 / conductance, max(capacitance, 0.0) * 1e15


def shape(frequency, highpass_ghz, pole_ghz, pole_q):
    """The model's band shape: a high-pass pole and a complex pole pair, unity in the middle."""
    s = 2j * np.pi * np.asarray(frequency, float) / 1e9
    high = s / (s + 2 * np.pi * highpass_ghz)
    normalised = s / (2 * np.pi * pole_ghz)
    poles = 1 / (1 + normalised / pole_q + normalised ** 2)
    return high * poles


def s21(frequency, parameters):
    """S21 of the model between 50 ohm ports, with its own port impedances."""
    frequency = np.asarray(frequency, float)
    omega = 2 * np.pi * frequency
    input_z = 1 / (1 / parameters["input_ohm"] + 1j * omega * parameters["input_ff"] * 1e-15)
    output_z = 1 / (1 / parameters["output_ohm"] + 1j * omega * parameters["output_ff"] * 1e-15)
    gm = 10 ** (parameters["gain_db"] / 20) / 25
    core = shape(frequency, parameters["highpass_ghz"], parameters["pole_ghz"], parameters["pole_q"])
    return 2 * gm * core * input_z / (input_z + Z0) * output_z * Z0 / (output_z + Z0)


def fit_s21(frequency, measured, ports, band=(1e9, 14e9), skip=(5e9, 7e9)):
    """Gain and shape fitted to |S21| in dB over the band, leaving out the skip interval.

    ports holds input_ohm, input_ff, output_ohm and output_ff, which are fitted first.
    """
    frequency, measured = np.asarray(frequency, float), np.asarray(measured, complex)
    _finite("fit_s21", frequency, measured)
    if len(frequency) != len(measured):
        raise BadData("fit_s21: frequency and S21 differ in length")
    used = (frequency >= band[0]) & (frequency <= band[1]) & ~((frequency > skip[0]) & (frequency < skip[1]))
    if used.sum() < 8:
        raise BadData("fit_s21: fewer than eight points to fit")
    target = 20 * np.log10(np.abs(measured[used]))

    def parameters(x):
        return dict(ports, gain_db=x[0], highpass_ghz=math.exp(x[1]),
                    pole_ghz=math.exp(x[2]), pole_q=math.exp(x[3]))

    def residual(x):
        return 20 * np.log10(np.abs(s21(frequency[used], parameters(x)))) - target

    start = [float(np.median(target)), math.log(1.0), math.log(15.0), math.log(0.8)]
    lower = [-40, math.log(0.05), math.log(3.0), math.log(0.3)]
    upper = [60, math.log(5.0), math.log(100.0), math.log(3.0)]
    result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise BadData(f"fit_s21: the fit did not converge ({result.message})")
    fitted = parameters(result.x)
    fitted["s21_fit_rms_db"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return fitted


def rapp(current, isat, smoothness):
    """A Rapp limiter: linear at small currents, isat at large ones, with a knee set by smoothness."""
    current = np.asarray(current, float)
    p = 2 * smoothness
    return current / (1 + (np.abs(current) / isat) ** p) ** (1 / p)


def compression_law(current, soft, isat, smoothness=COMPRESSION_SMOOTHNESS):
    """The model's output compression: a soft limiter of smoothness 1, whose cubic term sets the
    intermodulation at low drive, followed by a sharper one that sets the saturation."""
    return rapp(rapp(current, soft, 1.0), isat, smoothness)


def law_fundamental(amplitude, soft, isat, smoothness=COMPRESSION_SMOOTHNESS, points=256):
    """Peak of the fundamental when a sine of this peak amplitude passes the compression law."""
    phase = 2 * np.pi * np.arange(points) / points
    amplitude = np.atleast_1d(np.asarray(amplitude, float))
    wave = compression_law(amplitude[:, None] * np.cos(phase)[None, :], soft, isat, smoothness)
    return 2 * np.mean(wave * np.cos(phase)[None, :], axis=1)


def fit_compression(input_dbm, output_dbm, load_ohm):
    """Soft and saturation currents (mA) of the compression law from a one-tone drive sweep.

    The weakest drive is taken as linear. load_ohm is the magnitude of the impedance that the
    model's output current sees (its output port in parallel with 50 ohm) at the tone.
    """
    input_dbm, output_dbm = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    _finite("fit_compression", input_dbm, output_dbm)
    if len(input_dbm) != len(output_dbm) or len(input_dbm) < 3:
        raise BadData("fit_compression needs three or more drives, each with an output")
    if load_ohm <= 0:
        raise BadData("fit_compression: the load must be positive")
    order = np.argsort(input_dbm)
    input_dbm, output_dbm = input_dbm[order], output_dbm[order]
    if np.any(np.diff(output_dbm) <= 0):
        raise BadData("fit_compression: the output does not rise with the drive")
    measured = (output_dbm[0] - input_dbm[0]) - (output_dbm - input_dbm)
    if measured[-1] <= 0.01:
        raise BadData("fit_compression: the strongest drive does not compress")
    linear_watts = 1e-3 * 10 ** ((output_dbm[0] + input_dbm - input_dbm[0]) / 10)
    linear_current = np.sqrt(2 * Z0 * linear_watts) / load_ohm

    def residual(x):
        # the weakest drive's own small compression moves every linear current up by as much
        soft, isat = math.exp(x[0]), math.exp(x[1])
        weakest = linear_current[0] / law_fundamental(linear_current[0], soft, isat)[0]
        current = linear_current * weakest
        found = 20 * np.log10(current / law_fundamental(current, soft, isat))
        return found - found[0] - measured

    start = [math.log(3 * linear_current[-1]), math.log(linear_current[-1])]
    bounds = ([math.log(1e-3), math.log(1e-3)], [math.log(10.0), math.log(1.0)])
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise BadData(f"fit_compression: the fit did not converge ({result.message})")
    return {
        "compression_soft_ma": 1e3 * math.exp(result.x[0]),
        "compression_isat_ma": 1e3 * math.exp(result.x[1]),
        "compression_smoothness": COMPRESSION_SMOOTHNESS,
        "compression_fit_rms_db": float(np.sqrt(np.mean(result.fun ** 2))),
    }


def fit_code_line(codes, currents):
    """Current against DAC code as I = unit (fixed + code): returns (unit, fixed in LSB)."""
    codes, currents = np.asarray(codes, float), np.asarray(currents, float)
    _finite("fit_code_line", codes, currents)
    if len(codes) != len(currents) or len(set(codes)) < 2:
        raise BadData("fit_code_line needs two or more codes, each with a current")
    slope, offset = np.polyfit(codes, currents, 1)
    if slope <= 0:
        raise BadData("fit_code_line: the current does not rise with the code")
    return float(slope), float(offset / slope)


def fit_through_zero(x, y):
    """Ratio of y to x by least squares through the origin."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    _finite("fit_through_zero", x, y)
    if len(x) != len(y) or not np.any(x):
        raise BadData("fit_through_zero needs equal lengths and a nonzero x")
    return float(np.dot(x, y) / np.dot(x, x))


def bias_fit(codes, cells, replica, vcc_current, vddl_current, iref_pin, threshold):
    """DC parameters of the model from a sweep of the code (currents in A).

    threshold is the replica current at which the comparator would flip, at each code.

    Every current is scaled to 50 uA into the IREF pin, because the DAC and so the
    cells follow that current.
    """
    codes = np.asarray(codes, float)
    arrays = [np.asarray(a, float) for a in (cells, replica, vcc_current, vddl_current, iref_pin, threshold)]
    _finite("bias_fit", codes, *arrays)
    if any(len(a) != len(codes) for a in arrays):
        raise BadData("bias_fit: the sweeps differ in length")
    cells, replica, vcc_current, vddl_current, iref_pin, threshold = arrays
    if np.any(iref_pin <= 0):
        raise BadData("bias_fit: the IREF pin current is not positive")
    scale = IREF_NOMINAL / iref_pin
    unit, fixed = fit_code_line(codes, cells * scale)
    per_cell, vcc_fixed = np.polyfit(cells, vcc_current, 1)
    line = unit * (fixed + codes)
    fitted = {
        "icq_unit_ma": 1e3 * unit,
        "icq_fixed_lsb": fixed,
        "vcc_per_cell": float(per_cell),
        "vcc_fixed_ma": 1e3 * float(vcc_fixed),
        "vddl_ma": 1e3 * float(np.mean(vddl_current)),
        "replica_ratio": fit_through_zero(cells, replica),
        "threshold_ratio": float(np.mean(threshold / iref_pin)),
        "icq_fit_err_pct": float(100 * np.max(np.abs(cells * scale / line - 1))),
    }
    if fitted["vcc_fixed_ma"] < 0:
        raise BadData("bias_fit: the VCC current left over from the cells is negative")
    return fitted
