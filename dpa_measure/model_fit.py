"""Parameters of the dpa_amp Verilog-A model from transistor runs, and the model's own equations."""

import math

import numpy as np
from scipy import optimize

from .compression import drive_sweep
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


def compression_scale(frequency, pole_ghz):
    """Share of the output current at which the model's limiters act at a frequency.

    The limiters sit between a zero and a pole at pole_ghz, so at frequency f they see the
    output current divided by the pole's magnitude there.
    """
    return 1 / np.sqrt(1 + (np.asarray(frequency, float) / (1e9 * pole_ghz)) ** 2)


def law_two_tone(amplitude, soft, isat, smoothness=COMPRESSION_SMOOTHNESS, points=64):
    """Peaks of one fundamental and of one third-order product when two equal tones, each of
    this peak amplitude, pass the compression law."""
    phase = 2 * np.pi * np.arange(points) / points
    first, second = np.meshgrid(phase, phase, indexing="ij")
    amplitude = np.atleast_1d(np.asarray(amplitude, float))
    wave = compression_law(amplitude[:, None, None] * (np.cos(first) + np.cos(second))[None], soft, isat, smoothness)
    fundamental = 2 * np.mean(wave * np.cos(first)[None], axis=(1, 2))
    third = 2 * np.mean(wave * np.cos(2 * first - second)[None], axis=(1, 2))
    return fundamental, np.abs(third)


def _currents(output_dbm, load_ohm):
    return np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(output_dbm, float) / 10)) / load_ohm


def _two_tone_sweeps(two_tone, load_ohm):
    """Output current per tone and measured dBc of each equal-tone run, checked."""
    found = []
    for frequency, fundamental_dbm, third_dbm in two_tone:
        fundamental_dbm, third_dbm = np.atleast_1d(np.asarray(fundamental_dbm, float)), np.atleast_1d(np.asarray(third_dbm, float))
        _finite("fit_linearity", fundamental_dbm, third_dbm)
        if len(fundamental_dbm) != len(third_dbm):
            raise BadData("fit_linearity: a two-tone drive lacks its fundamental or its product")
        if np.any(third_dbm >= fundamental_dbm):
            raise BadData("fit_linearity: a third-order product is not below its fundamental")
        found.append((frequency, _currents(fundamental_dbm, load_ohm(frequency)), third_dbm - fundamental_dbm))
    if len({frequency for frequency, _, _ in found}) < 2:
        raise BadData("fit_linearity: the two-tone runs need two or more frequencies")
    return found


def law_intermodulation_dbc(tone_current, frequency, soft, isat, pole_ghz):
    """Third-order product against the fundamental (dBc) of the model at frequency, for equal
    tones of this output current each.

    The law's input is set so that its fundamental meets the current; one correction step is
    enough this far below compression.
    """
    scale = compression_scale(frequency, pole_ghz)
    tone_current = np.atleast_1d(np.asarray(tone_current, float))
    fundamental, _ = law_two_tone(tone_current, soft * scale, isat * scale)
    drive = tone_current * tone_current / fundamental
    fundamental, third = law_two_tone(drive, soft * scale, isat * scale)
    return 20 * np.log10(third / fundamental)


def fit_linearity(one_tone, two_tone, load_ohm):
    """Third-order term, saturation and frequency law of the compression from transistor runs.

    one_tone is a list of (frequency, input dBm, output dBm) drive sweeps, each with its weakest
    drive small-signal, at two or more frequencies. two_tone is a list of (frequency,
    fundamental dBm, third-order dBm) of equal-tone drives, output power per tone, at two or
    more frequencies across the band. load_ohm(frequency) is the magnitude of the impedance
    that the model's output current sees. Returns the model's compression parameters.

    The soft limit and the pole are set mainly by the products across the band, whose dBc
    residuals are halved so that each counts as the intercept it moves, and the saturation by
    the one-tone compression.
    """
    sweeps = []
    for frequency, input_dbm, output_dbm in one_tone:
        input_dbm, output_dbm = drive_sweep(input_dbm, output_dbm)
        if len(input_dbm) < 2:
            raise BadData("fit_linearity: a one-tone sweep needs two or more drives")
        if np.any(np.diff(output_dbm) <= 0):
            raise BadData("fit_linearity: a one-tone output does not rise with the drive")
        measured = (output_dbm[0] - input_dbm[0]) - (output_dbm - input_dbm)
        linear = _currents(output_dbm[0] + input_dbm - input_dbm[0], load_ohm(frequency))
        sweeps.append((frequency, linear, measured))
    if not sweeps:
        raise BadData("fit_linearity: there is no one-tone sweep")
    if max(measured[-1] for _, _, measured in sweeps) <= 0.01:
        raise BadData("fit_linearity: no one-tone drive compresses")
    tones = _two_tone_sweeps(two_tone, load_ohm)

    def unpack(x):
        return math.exp(x[0]), math.exp(x[1]), math.exp(x[2])

    def residual(x):
        soft, isat, pole_ghz = unpack(x)
        found = []
        for frequency, linear, measured in sweeps:
            scale = compression_scale(frequency, pole_ghz)
            weakest = linear[0] / law_fundamental(linear[0], soft * scale, isat * scale)[0]
            current = linear * weakest
            drop = 20 * np.log10(current / law_fundamental(current, soft * scale, isat * scale))
            found.append(drop[1:] - drop[0] - measured[1:])
        for frequency, currents, measured_dbc in tones:
            found.append((law_intermodulation_dbc(currents, frequency, soft, isat, pole_ghz) - measured_dbc) / 2)
        return np.concatenate(found)

    largest = max(linear[-1] for _, linear, _ in sweeps)
    start = [math.log(3 * largest), math.log(largest), math.log(30.0)]
    bounds = ([math.log(1e-3), math.log(1e-3), math.log(3.0)], [math.log(10.0), math.log(1.0), math.log(1000.0)])
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise BadData(f"fit_linearity: the fit did not converge ({result.message})")
    soft, isat, pole_ghz = unpack(result.x)
    count = sum(len(measured) - 1 for _, _, measured in sweeps)
    return {
        "compression_soft_ma": 1e3 * soft,
        "compression_isat_ma": 1e3 * isat,
        "compression_smoothness": COMPRESSION_SMOOTHNESS,
        "compression_pole_ghz": pole_ghz,
        "compression_fit_rms_db": float(np.sqrt(np.mean(result.fun[:count] ** 2))),
        "oip3_fit_rms_db": float(np.sqrt(np.mean(result.fun[count:] ** 2))),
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


# power-down and wake-up

SETTLED_SHARE = 0.01


def settling_time(time, values, start, final, band):
    """Time from start until values stay within band of final to the end of the record (s).

    The crossing is linear between the last sample outside and the first one after it.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    _finite("settling_time", time, values)
    if len(time) != len(values):
        raise BadData("settling_time: time and values differ in length")
    if band <= 0:
        raise BadData("settling_time: the band is not positive")
    after = time >= start
    if after.sum() < 2:
        raise BadData("settling_time: fewer than two samples after the start")
    time, error = time[after], np.abs(values[after] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise BadData("settling_time: the values are settled at the start, so there is no step to time")
    last = outside[-1]
    if last == len(time) - 1:
        raise BadData("settling_time: the values have not settled by the end of the record")
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def lag_tau(settled, share=SETTLED_SHARE):
    """Time constant of a first-order lag that settles to share of its step in this time."""
    if not settled > 0:
        raise BadData("lag_tau: the settling time is not positive")
    return settled / math.log(1 / share)


def pi_network(frequency, y11, y12, y21, y22):
    """Shunt admittances at each port and the series admittance between them of a passive
    two-port's Y-parameters, taken as reciprocal."""
    arrays = [np.asarray(a, complex) for a in (y11, y12, y21, y22)]
    _finite("pi_network", np.asarray(frequency, float), *arrays)
    y11, y12, y21, y22 = arrays
    through = -(y12 + y21) / 2
    return y11 - through, y22 - through, through


def off_admittances(frequency, parameters):
    """The model's shunt admittances at rfin and rfout and its feed-through with EN low (S)."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    shunt_in = 1 / parameters["input_off_ohm"] + 1j * omega * parameters["input_off_ff"] * 1e-15
    shunt_out = 1 / parameters["output_off_ohm"] + 1j * omega * parameters["output_off_ff"] * 1e-15
    return shunt_in, shunt_out, 1j * omega * parameters["feedthrough_ff"] * 1e-15


def off_sparameters(frequency, parameters):
    """S11, S21 and S22 of the model with EN low, a pi network between 50 ohm ports."""
    shunt_in, shunt_out, through = off_admittances(frequency, parameters)
    y11, y22, y21 = (shunt_in + through) * Z0, (shunt_out + through) * Z0, -through * Z0
    delta = (1 + y11) * (1 + y22) - y21 * y21
    return ((1 - y11) * (1 + y22) + y21 * y21) / delta, -2 * y21 / delta, ((1 + y11) * (1 - y22) + y21 * y21) / delta


def fit_off_network(frequency, s, band=(3e9, 10e9)):
    """Ports and feed-through of the model with EN low from the amplifier's S-parameters then.

    s holds S11, S21, S12 and S22 as an array of 2 x 2 matrices over frequency. The model is a
    pi network: a resistor and a capacitor at each port, and a feed-through capacitor. It is
    started from the amplifier's own pi network and fitted to |S11|, |S21| and |S22| in dB over
    the band. The output line's match is reactive and varies across the band, which one
    resistor and capacitor follow only in its size.
    """
    frequency, s = np.asarray(frequency, float), np.asarray(s, complex)
    _finite("fit_off_network", frequency, s.ravel())
    if s.shape != (len(frequency), 2, 2):
        raise BadData("fit_off_network: the S-parameters are not one 2 x 2 matrix a frequency")
    identity = np.eye(2)[None]
    y = np.linalg.solve(identity + s, identity - s) / Z0
    shunt_in, shunt_out, through = pi_network(frequency, y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1])
    input_ohm, input_ff = port_fit(frequency, 1 / shunt_in, band)
    output_ohm, output_ff = port_fit(frequency, 1 / shunt_out, band)

    inside = (frequency >= band[0]) & (frequency <= band[1])
    omega = 2 * np.pi * frequency[inside]
    target = 20 * np.log10(np.abs(s[inside][:, [0, 1, 1], [0, 0, 1]])).T
    names = ("input_off_ohm", "input_off_ff", "output_off_ohm", "output_off_ff", "feedthrough_ff")

    def parameters(x):
        return dict(zip(names, np.exp(x)))

    def residual(x):
        return (20 * np.log10(np.abs(off_sparameters(frequency[inside], parameters(x)))) - target).ravel()

    feedthrough_ff = float(np.mean(np.abs(through[inside]) / omega)) * 1e15
    start = np.log(np.clip([input_ohm, input_ff, output_ohm, output_ff, feedthrough_ff], 1e-3, 1e5))
    bounds = (np.log([1.0, 1e-4, 1.0, 1e-4, 1e-4]), np.log([1e4, 1e4, 1e4, 1e4, 1e5]))
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac")
    if not result.success:
        raise BadData(f"fit_off_network: the fit did not converge ({result.message})")
    fitted = {name: float(value) for name, value in parameters(result.x).items()}
    errors = np.abs(result.fun.reshape(3, -1)).max(axis=1)
    return dict(fitted, s11_off_fit_max_db=float(errors[0]), s21_off_fit_max_db=float(errors[1]),
                s22_off_fit_max_db=float(errors[2]))


def off_state(vcc_current, vddl_current, iref_voltage, iref_current, on_current, cells_current, slope_v=0.026):
    """Supply currents (uA) and IREF clamp of the model with EN low, from an operating point then.

    The clamp is given as its pin voltage at 50 uA, moved along the model's exponential pin law
    of slope_v from the current that the pin takes. The cells must draw under 1 % of their
    current with EN high, or the amplifier was not powered down.
    """
    values = np.array([vcc_current, vddl_current, iref_voltage, iref_current, on_current, cells_current], float)
    _finite("off_state", values)
    if vcc_current < 0 or vddl_current < 0:
        raise BadData("off_state: a supply current with EN low is negative")
    if iref_current <= 0:
        raise BadData("off_state: the IREF pin takes no current")
    if on_current <= 0:
        raise BadData("off_state: the cells' current with EN high is not positive")
    if abs(cells_current) > SETTLED_SHARE * on_current:
        raise BadData(f"off_state: the cells draw {cells_current:.3g} A with EN low, not powered down")
    return {"off_vcc_ua": 1e6 * float(vcc_current), "off_vddl_ua": 1e6 * float(vddl_current),
            "iref_off_v": float(iref_voltage - slope_v * math.log(iref_current / IREF_NOMINAL))}


def settled_value(time, values, start, end, share=0.001):
    """Mean of values from start to end, which must not move by more than share of it between
    the two halves of that span."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    _finite("settled_value", time, values)
    if len(time) != len(values):
        raise BadData("settled_value: time and values differ in length")
    middle = (start + end) / 2
    first, second = (time >= start) & (time < middle), (time >= middle) & (time <= end)
    if first.sum() < 2 or second.sum() < 2:
        raise BadData("settled_value: fewer than two samples in a half of the span")
    early, late = float(np.mean(values[first])), float(np.mean(values[second]))
    mean = float(np.mean(values[first | second]))
    if abs(late - early) > share * abs(mean):
        raise BadData(f"settled_value: the values still move, {early:.6g} then {late:.6g}")
    return mean


def wake_fit(time, cells, rise, fall, on):
    """Lags of the model's state from a record of the cells' current through an EN rise from
    power-down and a fall after it.

    rise and fall are EN's crossings of VDDL/2, and on is the cells' current in the on state.
    The wake lag is timed to within 1 % of on before the fall, and the sleep lag to 1 % of on
    by the end of the record, each as a first-order lag.
    """
    time, cells = np.asarray(time, float), np.asarray(cells, float)
    _finite("wake_fit", time, cells, [on])
    if len(time) != len(cells):
        raise BadData("wake_fit: time and current differ in length")
    if not time[0] < rise < fall < time[-1]:
        raise BadData("wake_fit: the EN edges are not inside the record in the order rise, fall")
    if on <= 0:
        raise BadData("wake_fit: the cells' current in the on state is not positive")
    band = SETTLED_SHARE * on
    before = time < fall
    try:
        wake = settling_time(time[before], cells[before], rise, on, band)
    except BadData as error:
        raise BadData(f"wake_fit: the cells' current did not return to within 1 % after EN rose ({error})") from None
    try:
        sleep = settling_time(time, cells, fall, 0.0, band)
    except BadData as error:
        raise BadData(f"wake_fit: the cells' current did not fall to 1 % after EN fell ({error})") from None
    return {"sleep_tau_ns": 1e9 * lag_tau(sleep), "wake_tau_ns": 1e9 * lag_tau(wake),
            "sleep_ns": 1e9 * sleep, "wake_ns": 1e9 * wake}
