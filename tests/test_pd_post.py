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


def wake(tau=100e-9, overshoot=0.0, stop=3e-6):
    # on until EN falls at 150 ns, off, and EN high again at 1 us
    time = np.linspace(0, stop, 30001)
    en = np.where((time < 150e-9) | (time >= 1e-6), 1.2, 0.0)
    since = np.clip(time - 1e-6, 0, None)
    cells = 24e-3 * (1 - np.exp(-since / tau) * (1 - overshoot * np.sin(since / tau)))
    cells[time < 150e-9] = 24e-3
    return time, en, cells


def test_first_order_wake():
    # 1 % of a first-order step is tau ln 100
    time, en, cells = wake(tau=100e-9)
    assert pd_post.wake_time(time, en, cells, 0.6) == pytest.approx(100e-9 * np.log(100), rel=2e-3)
    time, en, cells = wake(tau=200e-9)
    assert pd_post.wake_time(time, en, cells, 0.6) == pytest.approx(200e-9 * np.log(100), rel=2e-3)


def test_on_value_from_before_the_fall():
    # the same wake against an on value 3 % higher: the settled current is then 3 % low
    time, en, cells = wake(tau=100e-9)
    cells[time < 150e-9] *= 1.03
    with pytest.raises(BadData):
        pd_post.wake_time(time, en, cells, 0.6)


def test_overshoot_counts_until_the_last_exit():
    time, en, cells = wake(tau=100e-9, overshoot=3.0)
    found = pd_post.wake_time(time, en, cells, 0.6)
    outside = (np.abs(cells / 24e-3 - 1) > 0.01) & (time > 1e-6)
    assert found == pytest.approx(time[outside][-1] - 1e-6, abs=2e-10)
    assert found > 100e-9 * np.log(100)


def test_unsettled_or_broken_records_fail():
    time, en, cells = wake(tau=1e-6)
    with pytest.raises(BadData):
        pd_post.wake_time(time, en, cells, 0.6)
    time, en, cells = wake()
    with pytest.raises(BadData):
        pd_post.wake_time(time, 0 * en + 1.2, cells, 0.6)
    with pytest.raises(BadData):
        pd_post.wake_time(time, np.where(time < 150e-9, 1.2, 0.0), cells, 0.6)
    with pytest.raises(BadData):
        pd_post.wake_time(time, en, np.where(time < 150e-9, 0.0, cells), 0.6)
    with pytest.raises(BadData):
        pd_post.wake_time(time, en, 24e-3 + 0 * cells, 0.6)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(BadData):
        pd_post.main(tmp_path)
    (tmp_path / "pd.sdata").write_text("3e9 0 0 0.1 0\n4e9 x 0\n")
    with pytest.raises(BadData):
        pd_post.main(tmp_path)


def test_missing_log_line_fails():
    with pytest.raises(BadData):
        pd_post.echoed("logic_level_v = \nsomething = 1\n", "logic_level_v")
    assert pd_post.echoed("logic_level_v = 1.08\n", "logic_level_v") == pytest.approx(1.08)
