import math

import numpy as np
import pytest

from dpa_measure import model_fit
from dpa_measure.wrdata import BadData

FREQUENCY = np.linspace(1e9, 20e9, 381)
KNOWN = {"gain_db": 12.0, "highpass_ghz": 1.2, "pole_ghz": 14.0, "pole_q": 0.9,
         "input_ohm": 48.0, "input_ff": 20.0, "output_ohm": 60.0, "output_ff": 50.0}


def test_port_fit_known_resistor_and_capacitor():
    omega = 2 * np.pi * FREQUENCY
    impedance = 1 / (1 / 40.0 + 1j * omega * 100e-15)
    ohm, ff = model_fit.port_fit(FREQUENCY, impedance, (3e9, 10e9))
    assert ohm == pytest.approx(40.0, rel=1e-6)
    assert ff == pytest.approx(100.0, rel=1e-6)


def test_port_fit_takes_an_inductive_port_as_no_capacitance():
    omega = 2 * np.pi * FREQUENCY
    ohm, ff = model_fit.port_fit(FREQUENCY, 50 + 1j * omega * 0.2e-9, (3e9, 10e9))
    assert ff == 0.0
    assert 50 < ohm < 60


def test_matched_model_gain_at_mid_band():
    matched = dict(KNOWN, input_ohm=50.0, input_ff=0.0, output_ohm=50.0, output_ff=0.0,
                   highpass_ghz=0.01, pole_ghz=1e4)
    # 2 gm (25 ohm) with gm = 10^(12/20)/25
    assert abs(model_fit.s21([5e9], matched)[0]) == pytest.approx(10 ** (12 / 20), rel=1e-3)


def test_fit_recovers_a_known_shape_without_6_ghz():
    measured = model_fit.s21(FREQUENCY, KNOWN)
    ports = {name: KNOWN[name] for name in ("input_ohm", "input_ff", "output_ohm", "output_ff")}
    fitted = model_fit.fit_s21(FREQUENCY, measured, ports)
    assert fitted["gain_db"] == pytest.approx(12.0, abs=0.05)
    assert fitted["pole_ghz"] == pytest.approx(14.0, rel=0.02)
    assert fitted["highpass_ghz"] == pytest.approx(1.2, rel=0.05)
    assert fitted["s21_fit_rms_db"] < 0.01


def test_fit_refuses_too_few_points_and_nan():
    ports = {name: KNOWN[name] for name in ("input_ohm", "input_ff", "output_ohm", "output_ff")}
    with pytest.raises(BadData):
        model_fit.fit_s21(FREQUENCY[:3], model_fit.s21(FREQUENCY[:3], KNOWN), ports)
    measured = model_fit.s21(FREQUENCY, KNOWN)
    measured[10] = np.nan
    with pytest.raises(BadData):
        model_fit.fit_s21(FREQUENCY, measured, ports)


def test_law_fundamental_small_and_large():
    # linear far below saturation, and near 4/pi of the limit for a hard limiter
    assert model_fit.law_fundamental(1e-5, 1.0, 10e-3)[0] == pytest.approx(1e-5, rel=1e-6)
    assert model_fit.law_fundamental(10.0, 100.0, 10e-3, smoothness=10)[0] == pytest.approx(4 / math.pi * 10e-3, rel=0.02)


def test_soft_stage_is_cubic():
    # x / sqrt(1 + (x/s)^2) is x - x^3 / (2 s^2) at small x
    x = 1e-3
    assert x - model_fit.compression_law(x, 0.05, 10.0) == pytest.approx(x ** 3 / (2 * 0.05 ** 2), rel=0.01)


def test_two_tone_law_is_cubic_at_small_drive():
    # x - x^3 / (2 s^2) with two tones of peak a: each product has peak 3 a^3 / (8 s^2)
    amplitude, soft = 1e-3, 0.05
    fundamental, third = model_fit.law_two_tone(amplitude, soft, 10.0)
    assert third[0] == pytest.approx(3 * amplitude ** 3 / (8 * soft ** 2), rel=0.01)
    assert fundamental[0] == pytest.approx(amplitude, rel=1e-3)
    # twice the drive, eight times the product
    assert model_fit.law_two_tone(2 * amplitude, soft, 10.0)[1][0] == pytest.approx(8 * third[0], rel=0.01)


def test_compression_scale_of_the_pole():
    assert model_fit.compression_scale(10e9, 10.0) == pytest.approx(1 / math.sqrt(2))
    assert model_fit.compression_scale(1e6, 10.0) == pytest.approx(1.0, abs=1e-6)


LOAD = 25.0
SOFT, ISAT, POLE = 0.15, 0.06, 20.0


def one_tone(frequency, gain_db=12.0):
    input_dbm = np.array([-15.0, -2.0, 2.0])
    linear = np.sqrt(2 * 50 * 1e-3 * 10 ** ((input_dbm + gain_db) / 10)) / LOAD
    scale = model_fit.compression_scale(frequency, POLE)
    compressed = model_fit.law_fundamental(linear / scale, SOFT, ISAT) * scale
    return frequency, input_dbm, 10 * np.log10((compressed * LOAD) ** 2 / 100 / 1e-3)


def two_tone(frequency, output_dbm=(-8.0, -3.0)):
    scale = model_fit.compression_scale(frequency, POLE)
    current = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.array(output_dbm) / 10)) / LOAD
    fundamental, third = model_fit.law_two_tone(current / scale, SOFT, ISAT)
    power = lambda peak: 10 * np.log10((peak * scale * LOAD) ** 2 / 100 / 1e-3)
    return frequency, power(fundamental), power(third)


def across_band():
    return [two_tone(3.2e9), two_tone(10e9)]


def test_linearity_fit_recovers_the_law():
    fitted = model_fit.fit_linearity([one_tone(6e9), one_tone(10e9)], across_band(), lambda frequency: LOAD)
    assert fitted["compression_soft_ma"] == pytest.approx(150.0, rel=0.03)
    assert fitted["compression_isat_ma"] == pytest.approx(60.0, rel=0.03)
    assert fitted["compression_pole_ghz"] == pytest.approx(20.0, rel=0.1)
    assert fitted["oip3_fit_rms_db"] < 0.05


def test_linearity_fit_takes_the_pole_from_the_products():
    # One-tone drives at one frequency say nothing of the pole, so the two-tone runs at
    # both ends of the band must set it.
    fitted = model_fit.fit_linearity([one_tone(6e9)], across_band(), lambda frequency: LOAD)
    assert fitted["compression_pole_ghz"] == pytest.approx(20.0, rel=0.1)


def test_law_intercept_falls_with_the_pole():
    # two equal tones far below compression: the product is 3 a^3 / (8 s^2) of the law's input,
    # and the pole lowers the soft limit by the scale, so the dBc rises by twice its dB
    current = 1e-3
    low = model_fit.law_intermodulation_dbc(current, 1e6, SOFT, ISAT, POLE)[0]
    high = model_fit.law_intermodulation_dbc(current, 20e9, SOFT, ISAT, POLE)[0]
    assert low == pytest.approx(20 * math.log10(3 * current ** 2 / (8 * SOFT ** 2)), abs=0.05)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_linearity_fit_in_either_order_of_the_sweeps():
    first = model_fit.fit_linearity([one_tone(10e9), one_tone(6e9)], across_band()[::-1], lambda frequency: LOAD)
    second = model_fit.fit_linearity([one_tone(6e9), one_tone(10e9)], across_band(), lambda frequency: LOAD)
    assert first["compression_pole_ghz"] == pytest.approx(second["compression_pole_ghz"], rel=1e-3)


def test_linearity_fit_refuses_one_frequency_a_falling_output_and_nan():
    load = lambda frequency: LOAD
    with pytest.raises(BadData):
        model_fit.fit_linearity([one_tone(6e9), one_tone(10e9)], [two_tone(6e9), two_tone(6e9)], load)
    frequency, inputs, outputs = one_tone(10e9)
    with pytest.raises(BadData):
        model_fit.fit_linearity([one_tone(6e9), (frequency, inputs, outputs[::-1])], across_band(), load)
    frequency, fundamentals, thirds = two_tone(10e9)
    thirds[0] = np.nan
    with pytest.raises(BadData):
        model_fit.fit_linearity([one_tone(6e9), one_tone(10e9)], [two_tone(3.2e9), (frequency, fundamentals, thirds)], load)
    with pytest.raises(BadData):
        model_fit.fit_linearity([one_tone(6e9), one_tone(10e9)], [two_tone(3.2e9), (frequency, fundamentals, thirds[:1])], load)


def test_code_line_known_fixed_part():
    codes = np.arange(32)
    unit, fixed = model_fit.fit_code_line(codes, 0.235e-3 * (86 + codes))
    assert unit == pytest.approx(0.235e-3, rel=1e-9)
    assert fixed == pytest.approx(86.0, abs=1e-6)
    # a current that falls with the code is a swapped bit order or sign
    with pytest.raises(BadData):
        model_fit.fit_code_line(codes, 0.235e-3 * (86 - codes))
    with pytest.raises(BadData):
        model_fit.fit_code_line([16], [24e-3])


def test_bias_fit_scales_to_50_ua_and_finds_the_parts():
    codes = np.arange(32.0)
    cells = 0.235e-3 * (86 + codes) * 0.98
    fitted = model_fit.bias_fit(codes, cells, 0.125 * cells, 1.1 * cells + 4e-3, np.full(32, 20e-6),
                                np.full(32, 49e-6), np.full(32, 60.3 * 49e-6))
    assert fitted["icq_unit_ma"] == pytest.approx(0.235, rel=1e-6)
    assert fitted["icq_fixed_lsb"] == pytest.approx(86.0, abs=1e-6)
    assert fitted["vcc_per_cell"] == pytest.approx(1.1, rel=1e-6)
    assert fitted["vcc_fixed_ma"] == pytest.approx(4.0, rel=1e-6)
    assert fitted["replica_ratio"] == pytest.approx(0.125, rel=1e-9)
    assert fitted["threshold_ratio"] == pytest.approx(60.3, rel=1e-9)


def test_bias_fit_refuses_garbled_sweeps():
    codes = np.arange(32.0)
    cells = 0.235e-3 * (86 + codes)
    with pytest.raises(BadData):
        model_fit.bias_fit(codes, cells[:31], 0.125 * cells, cells, cells, np.full(32, 50e-6), cells)
    with pytest.raises(BadData):
        model_fit.bias_fit(codes, cells, 0.125 * cells, cells, cells, np.zeros(32), cells)
