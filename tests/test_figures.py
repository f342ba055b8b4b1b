import pytest

from dpa_measure import figures
from dpa_measure.wrdata import BadData


def test_reads_named_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: icq\ncode = 19\nicq_untrimmed_ma = 25.113\nicq_cal_ma = 23.6224\n")
    assert figures.read(log, ["icq_cal_ma", "icq_untrimmed_ma"]) == {"icq_cal_ma": 23.6224, "icq_untrimmed_ma": 25.113}


def test_missing_log_or_figure(tmp_path):
    with pytest.raises(BadData):
        figures.read(tmp_path / "run.log", ["icq_cal_ma"])
    log = tmp_path / "run.log"
    log.write_text("icq_untrimmed_ma = 25.113\n")
    with pytest.raises(BadData):
        figures.read(log, ["icq_cal_ma", "icq_untrimmed_ma"])


@pytest.mark.parametrize("text", ["icq_cal_ma = 23.6 mA\n", "icq_cal_ma = nan\n", "icq_cal_ma = 23.6\nicq_cal_ma = 24.1\n"])
def test_garbled_figure(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(BadData):
        figures.read(log, ["icq_cal_ma"])
