import numpy as np
import pytest

from dpa_measure import wave
from dpa_measure.wrdata import BadData, read


def test_average_of_a_step_with_uneven_points():
    time = np.array([0, 1, 1.001, 3, 4])
    value = np.array([0, 0, 2, 2, 2])
    # 0 from 0 to 1, then 2: the mean over 0.5 to 3.5 is about 2 * 2.5 / 3
    assert wave.average(time, value, 0.5, 3.5) == pytest.approx(2 * 2.4995 / 3, rel=1e-4)
    assert wave.average(time, value, 2, 4) == pytest.approx(2.0)


def test_window_outside_the_record():
    with pytest.raises(BadData):
        wave.average([0, 1, 2], [1, 1, 1], 0.5, 3)
    with pytest.raises(BadData):
        wave.average([0, 1, 2], [1, 1, 1], 1.5, 1.0)


def test_code_bits_msb_first():
    time = [0, 1]
    high, low = [1.2, 1.2], [0, 0]
    assert wave.code_at(time, [high, low, high, high, low], 0.5, 0.6) == 22
    assert wave.code_at(time, [low, high, high, low, high], 0.5, 0.6) == 13


def test_wrdata_real_vectors(tmp_path):
    path = tmp_path / "t.tdata"
    path.write_text(" 0 1 0 5\n 1e-9 2 1e-9 6\n 2e-9 3 2e-9 7\n")
    time, (first, second) = read(path, 2)
    assert list(first) == [1, 2, 3] and list(second) == [5, 6, 7]
    with pytest.raises(BadData):
        read(path, 3)
    path.write_text(" 0 1 0 5\n 1e-9 2 2e-9 6\n")
    with pytest.raises(BadData):
        read(path, 2)
    path.write_text(" 0 1 0 5\n 1e-9 nan 1e-9 6\n")
    with pytest.raises(BadData):
        read(path, 2)


def test_first_fall_through_zero():
    # 0.3 at 8 and -0.1 at 9: the crossing is three quarters of the way
    sweep = [(7.5, 0.5), (8.0, 0.3), (9.0, -0.1), (9.5, 0.2), (10.0, -0.4)]
    assert wave.first_fall_through_zero(sweep) == pytest.approx(8.75)
    # a rise through zero is not a fall
    assert wave.first_fall_through_zero([(0, -0.0), (1, 1.0), (2, -1.0)]) == pytest.approx(1.5)


def test_first_fall_through_zero_refuses_undecided_sweeps():
    with pytest.raises(BadData):
        wave.first_fall_through_zero([(8, 0.4), (9, 0.2), (10, 0.1)])
    with pytest.raises(BadData):
        wave.first_fall_through_zero([(8, -0.1), (9, -0.2)])
    with pytest.raises(BadData):
        wave.first_fall_through_zero([(8, 0.4)])
    with pytest.raises(BadData):
        wave.first_fall_through_zero([(8, 0.4), (9, float("nan"))])
