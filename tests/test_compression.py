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


def test_value_at_output():
    assert compression.at_output(8.0, [10, 0, 6], [30, 10, 22]) == pytest.approx(26.0)
