"""Wake-up from power-down: cell current and RF output against time from EN, from the system bench's plot run.

Usage: python3 doc/plot_wake.py build/datasheet/wake/spec/system/tt doc/wake.png
(the run: signoff sim signoff/dpa.toml system --corner tt --samples 0 --at plot=1)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import figures, logic, wrdata  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

BEFORE_NS = 100
AFTER_NS = 580


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        time, (clock, reset_n, enable, request, done, vcc_ok, d4, d3, d2, d1, d0, rf_out, rf_source, cells, vcc_current,
               vddl_current) = wrdata.read(folder / "system.tdata", 16)
        result = figures.read(folder / "post.log", ["icq_ma", "wake_us", "code"])
        level = 0.5 * np.max(enable)
        rises = logic.crossings(time, enable, level)
        if len(rises) != 1:
            raise BadData(f"EN rises {len(rises)} times in the record, where the plot run has one rise")
        if 1e9 * (time[-1] - rises[0]) < AFTER_NS:
            raise BadData(f"the record ends {1e9 * (time[-1] - rises[0]):.0f} ns after EN rises")
    except BadData as error:
        sys.exit(f"plot_wake: {error}")

    ns = 1e9 * (time - rises[0])
    shown = (ns > -BEFORE_NS) & (ns < AFTER_NS)
    calibrated = result["icq_ma"]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.6), dpi=90, sharex=True)
    top.plot(ns[shown], 1e3 * cells[shown], label="cell current")
    top.axhspan(0.99 * calibrated, 1.01 * calibrated, color="0.85", label="within 1 % of the calibrated current")
    top.axvline(1e3 * result["wake_us"], color="C3", linewidth=0.8, linestyle="--")
    top.set(ylabel="cell current (mA)",
            title=f"Wake-up at tt on code {result['code']:.0f}: within 1 % after {1e3 * result['wake_us']:.0f} ns")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(ns[shown], rf_out[shown], linewidth=0.3, color="C1")
    bottom.set(xlim=(-BEFORE_NS, AFTER_NS), xlabel="time from EN rising (ns)", ylabel="RF output (V), 6 GHz")
    for axis in (top, bottom):
        axis.axvline(0, color="C2", linewidth=0.8, linestyle="--")
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
