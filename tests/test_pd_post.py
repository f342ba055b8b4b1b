import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dpa_measure import sparams
from dpa_measure.wrdata import BadData

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pd_post", ROOT / "benches" / "pd_post.py")
pd_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pd_post)

FREQUENCY = np.linspace(1e9, 12e9, 111)


def network(s11, s21, s12, s22):
    ones = np.ones_like(FREQUENCY)
    return sparams.network(FREQUENCY, s11 * ones, s21 * ones, s12 * ones, s22 * ones)


def test_flat_off_state_and_its_ports():
    # S21 -25 dB and S22 -8 dB, with S12 and S11 larger so that a swap shows
    net = network(10 ** (-3 / 20), 10 ** (-25 / 20), 10 ** (-15 / 20), 10 ** (-8 / 20))
    found = pd_post.off_figures(net)
    assert found["s21_off_max_db"] == pytest.approx(-25, abs=1e-9)
    assert found["s22_off_max_db"] == pytest.approx(-8, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_greatest_inside_the_band_only(rising):
    # a slope across the band, and a -5 dB peak at 1 to 2 GHz, outside it
    s21_db = np.interp(FREQUENCY, [3e9, 10e9], [-40, -30] if rising else [-30, -40])
    s21_db[FREQUENCY < 2.5e9] = -5
    floor = 1e-3 + 0 * FREQUENCY
    net = sparams.network(FREQUENCY, floor, 10 ** (s21_db / 20), floor, 0.1 + floor)
    assert pd_post.off_figures(net)["s21_off_max_db"] == pytest.approx(-30, abs=1e-6)


def test_sweep_short_of_the_band_fails():
    short = np.linspace(3e9, 8e9, 51)
    net = sparams.network(short, 0.1 + 0 * short, 0.01 + 0 * short, 0.01 + 0 * short, 0.1 + 0 * short)
    with pytest.raises(BadData):
        pd_post.off_figures(net)


def wake(tau=100e-9, overshoot=0.0, stop=2e-6):
    time = np.linspace(0, stop, 20001)
    en = np.where(time < 100e-9, 0.0, 1.2)
    since = np.clip(time - 100e-9, 0, None)
    cells = 24e-3 * (1 - np.exp(-since / tau) * (1 - overshoot * np.sin(since / tau)))
    return time, en, cells


def test_first_order_wake():
    # 1 % of a first-order step is tau ln 100
    time, en, cells = wake(tau=100e-9)
    assert pd_post.wake_time(time, en, cells, 24e-3, 0.6) == pytest.approx(100e-9 * np.log(100), rel=1e-3)
    time, en, cells = wake(tau=200e-9)
    assert pd_post.wake_time(time, en, cells, 24e-3, 0.6) == pytest.approx(200e-9 * np.log(100), rel=1e-3)


def test_overshoot_counts_until_the_last_exit():
    time, en, cells = wake(tau=100e-9, overshoot=3.0)
    found = pd_post.wake_time(time, en, cells, 24e-3, 0.6)
    outside = (np.abs(cells / 24e-3 - 1) > 0.01) & (time > 100e-9)
    assert found == pytest.approx(time[outside][-1] - 100e-9, abs=2e-10)
    assert found > 100e-9 * np.log(100)


def test_unsettled_or_broken_records_fail():
    time, en, cells = wake(tau=1e-6)
    with pytest.raises(BadData):
        pd_post.wake_time(time, en, cells, 24e-3, 0.6)
    time, en, cells = wake()
    with pytest.raises(BadData):
        pd_post.wake_time(time, 0 * en, cells, 24e-3, 0.6)
    with pytest.raises(BadData):
        pd_post.wake_time(time, en, cells, 0.0, 0.6)
    with pytest.raises(BadData):
        pd_post.wake_time(time, en, 24e-3 + 0 * cells, 24e-3, 0.6)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(BadData):
        pd_post.main(tmp_path)
    (tmp_path / "pd.sdata").write_text("3e9 0 0 0.1 0\n4e9 x 0\n")
    with pytest.raises(BadData):
        pd_post.main(tmp_path)


def test_missing_log_line_fails():
    with pytest.raises(BadData):
        pd_post.echoed("cells_on_a = \nsomething = 1\n", "cells_on_a")
    assert pd_post.echoed("cells_on_a = 0.0247\n", "cells_on_a") == pytest.approx(0.0247)
