"""Figures of the pd bench: S21 and S22 with EN low, and the wake-up time at code 16."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import logic, sparams, wrdata  # noqa: E402
from dpa_measure.figures import echoed  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

# the cell current must stay inside the band for this long at the end of the record
SETTLED_TAIL = 200e-9
# the on value is the mean over this long before EN falls
ON_WINDOW = 50e-9


def off_figures(net):
    """Greatest S21 and S22 over the band, in dB."""
    band = sparams._within(net, *sparams.BAND)
    return {
        "s21_off_max_db": float(net.s_db[band, 1, 0].max()),
        "s22_off_max_db": float(net.s_db[band, 1, 1].max()),
    }


def wake_time(time, en, cells, level, tolerance=0.01):
    """Seconds from EN's rise through level, after a fall, to the last time the cell current is
    more than tolerance away from its mean in the ON_WINDOW before the fall."""
    time, en, cells = (np.asarray(x, float) for x in (time, en, cells))
    falls = logic.crossings(time, en, level, rising=False)
    if not len(falls):
        raise BadData("EN never falls")
    before = (time >= falls[0] - ON_WINDOW) & (time < falls[0])
    if before.sum() < 2:
        raise BadData("too few points with EN high before it falls")
    on_value = cells[before].mean()
    if not on_value > 0:
        raise BadData(f"the on state's cell current is {on_value}")
    rises = logic.crossings(time, en, level)
    rises = rises[rises > falls[0]]
    if not len(rises):
        raise BadData("EN never rises again")
    start = rises[0]
    outside = np.abs(cells / on_value - 1) > tolerance
    after = time >= start
    if not outside[after].any():
        raise BadData("the cell current is already on when EN rises")
    last = np.flatnonzero(outside & after)[-1]
    if time[last] > time[-1] - SETTLED_TAIL:
        raise BadData(f"the cell current is still {100 * (cells[-1] / on_value - 1):.2f} % off at the end")
    return float(time[last] - start)


def main(folder):
    for name, value in off_figures(sparams.read_network(folder / "pd.sdata")).items():
        print(f"{name} = {value:.6g}")
    level = echoed((folder / "run.log").read_text(), "logic_level_v") / 2
    time, (en, cells, _, _, _) = wrdata.read(folder / "pd.tdata", 5)
    print(f"wake_code16_us = {1e6 * wake_time(time, en, cells, level):.6g}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
