import subprocess

import numpy as np
import pytest

from dpa_measure import sparams
from dpa_measure.wrdata import BadData

FREQUENCY = np.linspace(0.1e9, 50e9, 500)
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def flat(s11, s21, s12, s22):
    ones = np.ones_like(FREQUENCY)
    return sparams.network(FREQUENCY, s11 * ones, s21 * ones, s12 * ones, s22 * ones)


def test_matched_3db_pad():
    pad = flat(0, 10 ** (-3 / 20), 10 ** (-3 / 20), 0)
    found = sparams.figures(pad)
    assert found["s21_min_db"] == pytest.approx(-3, abs=1e-9)
    assert found["s21_6g_db"] == pytest.approx(-3, abs=1e-9)
    # mu of a matched pad is 1/|S12 S21|
    assert found["mu_min"] == pytest.approx(10 ** (6 / 20), rel=1e-9)


def test_mu_knows_its_ports():
    # S11 0.2, S21 3, S12 0.1, S22 0.5: Delta = -0.2, mu = 0.96 / 0.84
    forward = flat(0.2, 3, 0.1, 0.5)
    assert sparams.mu(forward)[0] == pytest.approx(0.96 / 0.84)
    reverse = flat(0.5, 0.1, 3, 0.2)
    assert sparams.mu(reverse)[0] == pytest.approx(0.75 / 0.6)
    assert sparams.figures(forward)["s22_max_db"] == pytest.approx(20 * np.log10(0.5))
    assert sparams.figures(forward)["s11_max_db"] == pytest.approx(20 * np.log10(0.2))


@pytest.mark.parametrize("falling", [True, False])
def test_worst_over_the_band_either_way(falling):
    slope = np.interp(FREQUENCY, [3e9, 10e9], [12, 8] if falling else [8, 12])
    s21 = 10 ** (slope / 20)
    s22 = 10 ** (np.interp(FREQUENCY, [3e9, 10e9], [-12, -7] if falling else [-7, -12]) / 20)
    net = sparams.network(FREQUENCY, 0 * s21, s21, 0.01 + 0 * s21, s22)
    found = sparams.figures(net)
    assert found["s21_min_db"] == pytest.approx(8, abs=0.05)
    assert found["s22_max_db"] == pytest.approx(-7, abs=0.05)
    assert found["s21_6g_db"] == pytest.approx(12 - 4 * 3 / 7 if falling else 8 + 4 * 3 / 7, abs=0.01)


def test_band_not_covered():
    net = sparams.network(np.linspace(4e9, 12e9, 50), *(np.full(50, 0.1 + 0j),) * 4)
    with pytest.raises(BadData):
        sparams.figures(net)


def test_reads_ngspice_sp_of_a_pad(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "pad_3db.sp")], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    net = sparams.read_network(tmp_path / "pad_3db.sdata")
    found = sparams.figures(net)
    assert found["s21_min_db"] == pytest.approx(-3.0, abs=0.05)
    assert found["s11_max_db"] < -30


def test_garbled_and_missing(tmp_path):
    garbled = tmp_path / "s.txt"
    garbled.write_text("1e9 0.1 0.0 1e9 0.7\nnot numbers\n")
    with pytest.raises(BadData):
        sparams.read_network(garbled)
    with pytest.raises(BadData):
        sparams.read_network(tmp_path / "absent.txt")


@pytest.mark.parametrize("dip_ghz", [0.2, 16.0])
def test_inner_mu_skips_the_low_edge(dip_ghz):
    # pad of 3 dB (mu = 1/|S12 S21|, near 2) with S12 raised near one frequency to pull mu down there
    s12 = np.full_like(FREQUENCY, 10 ** (-3 / 20), dtype=complex)
    s12[np.abs(FREQUENCY - dip_ghz * 1e9) < 0.15e9] = 10 ** (-3 / 20) * 1.6
    net = sparams.network(FREQUENCY, 0 * s12, np.full_like(s12, 10 ** (-3 / 20)), s12, 0 * s12)
    found = sparams.figures(net)
    assert found["mu_min"] == pytest.approx(10 ** (6 / 20) / 1.6, rel=1e-6)
    if dip_ghz < 0.5:
        assert found["mu_inner_min"] == pytest.approx(10 ** (6 / 20), rel=1e-6)
    else:
        assert found["mu_inner_min"] == pytest.approx(10 ** (6 / 20) / 1.6, rel=1e-6)
        assert found["mu_inner_min_ghz"] == pytest.approx(16, abs=0.15)


@pytest.mark.parametrize("slope", [2e-21, -2e-21])
def test_group_delay_spread_over_the_band(slope):
    # delay 30 ps plus slope x f: 14 ps from 3 to 10 GHz whichever way it tilts
    phase = -2 * np.pi * (30e-12 * FREQUENCY + slope * FREQUENCY ** 2 / 2)
    s21 = 2 * np.exp(1j * phase)
    net = sparams.network(FREQUENCY, 0 * s21, s21, 0.01 + 0 * s21, 0 * s21)
    assert sparams.figures(net)["gd_var_ps"] == pytest.approx(14, abs=0.2)


@pytest.mark.parametrize("dip_ghz", [0.3, 16.0])
def test_gain_mu_skips_where_there_is_no_gain(dip_ghz):
    # 6 dB of gain above 1 GHz, -30 dB below; S12 raised near the dip pulls mu down there
    s21 = np.where(FREQUENCY > 1e9, 2.0, 10 ** (-30 / 20)) + 0j
    s12 = np.full_like(s21, 0.1)
    s12[np.abs(FREQUENCY - dip_ghz * 1e9) < 0.15e9] = 0.4
    net = sparams.network(FREQUENCY, 0 * s21, s21, s12, 0 * s21)
    found = sparams.figures(net)
    if dip_ghz < 1:
        assert found["mu_gain_min"] == pytest.approx(1 / 0.2)
    else:
        assert found["mu_gain_min"] == pytest.approx(1 / 0.8)
        assert found["mu_gain_min_ghz"] == pytest.approx(16, abs=0.15)


def test_no_gain_anywhere():
    s21 = np.full(len(FREQUENCY), 0.01 + 0j)
    net = sparams.network(FREQUENCY, 0 * s21, s21, s21, 0 * s21)
    with pytest.raises(BadData):
        sparams.figures(net)
