import numpy as np
import pytest

from dpa_measure import compression
from dpa_measure.wrdata import BadData


def test_known_compression():
    # gain 10 dB small-signal, 9.5 dB at 6 dBm out, 8.5 dB at 10 dBm out
    found = compression.compression_at(8.0, [-10, -3.5, 1.5], [0, 6, 10])
    assert found == pytest.approx(1.0)


def test_order_of_the_drives_does_not_matter():
    assert compression.compression_at(8.0, [1.5, -10, -3.5], [10, 0, 6]) == pytest.approx(1.0)


def test_target_outside_the_drives():
    with pytest.raises(BadData):
        compression.compression_at(12.0, [-10, -3.5, 1.5], [0, 6, 10])
    with pytest.raises(BadData):
        compression.compression_at(8.0, [-10], [0])


def test_output_that_falls_is_refused():
    with pytest.raises(BadData):
        compression.compression_at(8.0, [-10, -3.5, 1.5], [0, 10, 9])


def test_pae():
    # 8 dBm out (6.31 mW), -2 dBm in (0.631 mW), 90 mW DC
    assert compression.pae_pct(8, -2, 0.090) == pytest.approx(100 * (6.3096 - 0.63096) / 90, rel=1e-3)
    assert compression.pae_pct(8, -2, 0.090) == pytest.approx(6.31, abs=0.01)
    with pytest.raises(BadData):
        compression.pae_pct(8, -2, 0)


def test_value_at_output_in_any_order():
    assert compression.at_output(8.0, [0, -10, -4], [10, 0, 6], [30, 10, 22]) == pytest.approx(26.0)


# gain 10 dB, 9.5 dB at 6 dBm out, 9 dB at 7 dBm out, 8 dB at 8 dBm out
INPUTS = [-10, -3.5, -2, 0]
OUTPUTS = [0, 6, 7, 8]


def test_one_db_point():
    assert compression.output_at_compression(INPUTS, OUTPUTS, 1.0) == pytest.approx(7.0)
    assert compression.output_at_compression(INPUTS, OUTPUTS, 2.0) == pytest.approx(8.0)
    assert compression.output_at_compression(INPUTS, OUTPUTS, 0.5) == pytest.approx(6.0)


def test_one_db_point_in_any_order():
    assert compression.output_at_compression(INPUTS[::-1], OUTPUTS[::-1], 1.0) == pytest.approx(7.0)
    assert compression.at_output(7.0, INPUTS[::-1], OUTPUTS[::-1], [1, 2, 3, 4][::-1]) == pytest.approx(3.0)


def test_no_compression_is_refused():
    with pytest.raises(BadData):
        compression.output_at_compression(INPUTS, OUTPUTS, 3.0)
    with pytest.raises(BadData):
        compression.output_at_compression([-10], [0], 1.0)


def test_value_at_output_of_a_sweep():
    assert compression.at_output(6.5, INPUTS, OUTPUTS, [10, 20, 30, 40]) == pytest.approx(25.0)
    with pytest.raises(BadData):
        compression.at_output(9.0, INPUTS, OUTPUTS, [10, 20, 30, 40])
    with pytest.raises(BadData):
        compression.at_output(6.5, INPUTS, OUTPUTS, [10, 20, 30])


def test_falling_output_below_the_target_is_refused():
    with pytest.raises(BadData):
        compression.at_output(7.5, [-10, -5, -2, 0], [0, 6, 5, 8], [1, 2, 3, 4])


def test_pae_of_each_drive():
    # 8 dBm out (6.31 mW), -2 dBm in (0.631 mW), 90 mW DC
    found = compression.pae_pct([8, -2], [-2, 8], [0.090, 0.090])
    assert found[0] == pytest.approx(6.31, abs=0.01)
    assert found[1] == pytest.approx(-6.31, abs=0.01)
    with pytest.raises(BadData):
        compression.pae_pct([8], [-2], [0])
    with pytest.raises(BadData):
        compression.pae_pct([8], [-2, 0], [0.09])


def tone_record(input_peak, output_peak, vcc_amps, vddl_amps, frequency=6e9, periods=18):
    time = np.linspace(0, periods / frequency, periods * 200 + 1)
    phase = 2 * np.pi * frequency * time
    source = input_peak * np.sin(phase)
    output = output_peak * np.sin(phase + 1.0)
    # sources sink the current they deliver, as ngspice reports it
    vcc_current = -vcc_amps * (1 + 0.1 * np.sin(2 * phase))
    vddl_current = np.full_like(time, -vddl_amps)
    return time, output, source, vcc_current, vddl_current


def test_drive_point():
    # 0.2 V open circuit gives -10 dBm available; 1 V peak into 50 ohm is 10 dBm
    record = tone_record(0.2, 1.0, 0.030, 0.002)
    pin, pout, pdc = compression.drive_point(*record, 2.7, 1.2, 6e9, 10)
    assert pin == pytest.approx(-10.0, abs=0.01)
    assert pout == pytest.approx(10.0, abs=0.01)
    assert pdc == pytest.approx(2.7 * 0.030 + 1.2 * 0.002, rel=1e-3)


def test_drive_point_with_supply_signs_swapped():
    record = list(tone_record(0.2, 1.0, 0.030, 0.002))
    record[3], record[4] = -record[3], -record[4]
    with pytest.raises(BadData):
        compression.drive_point(*record, 2.7, 1.2, 6e9, 10)


def test_drive_point_too_short():
    record = tone_record(0.2, 1.0, 0.030, 0.002, periods=5)
    with pytest.raises(BadData):
        compression.drive_point(*record, 2.7, 1.2, 6e9, 10)


def test_garbled_sweep_is_refused():
    with pytest.raises(BadData):
        compression.output_at_compression([-10, -3.5, float("nan"), 0], OUTPUTS, 1.0)
    with pytest.raises(BadData):
        compression.output_at_compression([-10, -3.5, -3.5, 0], OUTPUTS, 1.0)
    with pytest.raises(BadData):
        compression.output_at_compression(INPUTS, OUTPUTS[:3], 1.0)
