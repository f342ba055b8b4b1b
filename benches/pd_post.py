"""Figures of the pd bench: S21 and S22 with EN low, and the wake-up time at code 16."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import logic, sparams, wrdata  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

# the cell current must stay inside the band for this long at the end of the record
SETTLED_TAIL = 200e-9


def off_figures(net):
    """Greatest S21 and S22 over the band, in dB."""
    band = sparams._within(net, *sparams.BAND)
    return {
        "s21_off_max_db": float(net.s_db[band, 1, 0].max()),
        "s22_off_max_db": float(net.s_db[band, 1, 1].max()),
    }


def wake_time(time, en, cells, on_value, level, tolerance=0.01):
    """Seconds from EN's rise through level to the last time the cell current is more than
    tolerance away from on_value."""
    time, en, cells = (np.asarray(x, float) for x in (time, en, cells))
    if not on_value > 0:
        raise BadData(f"the on state's cell current is {on_value}")
    rises = logic.crossings(time, en, level)
    if not len(rises):
        raise BadData("EN never rises")
    start = rises[0]
    outside = np.abs(cells / on_value - 1) > tolerance
    after = time >= start
    if not outside[after].any():
        raise BadData("the cell current is already on before EN rises")
    last = np.flatnonzero(outside & after)[-1]
    if time[last] > time[-1] - SETTLED_TAIL:
        raise BadData(f"the cell current is still {100 * (cells[-1] / on_value - 1):.2f} % off at the end")
    return float(time[last] - start)


def echoed(text, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not values:
        raise BadData(f"no '{name} = ' line in the log")
    return float(values[-1])


def main(folder):
    for name, value in off_figures(sparams.read_network(folder / "pd.sdata")).items():
        print(f"{name} = {value:.6g}")
    log = (folder / "run.log").read_text()
    on_value = echoed(log, "cells_on_a")
    level = echoed(log, "logic_level_v") / 2
    time, (en, cells) = wrdata.read(folder / "pd.tdata", 2)
    print(f"wake_code16_us = {1e6 * wake_time(time, en, cells, on_value, level):.6g}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
