"""Plots the calibration that the system bench ran at one corner.

Usage: python3 doc/plot_calibration.py build/signoff/dpa/spec/system/tt doc/calibration.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import wrdata  # noqa: E402

folder, output = Path(sys.argv[1]), Path(sys.argv[2])
time, (clock, reset_n, done, vcc_ok, d4, d3, d2, d1, d0, rf_out, rf_source, cells, vcc_current, vddl_current) = wrdata.read(
    folder / "system.tdata", 14)
level = 0.5 * max(reset_n)
code = sum(weight * (bit > level) for weight, bit in zip((16, 8, 4, 2, 1), (d4, d3, d2, d1, d0)))
us = 1e6 * time

figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=90, sharex=True)
top.plot(us, code, label="DAC code")
top.plot(us, 20 * (done > level), label="CAL_DONE (x20)")
top.plot(us, 10 * (reset_n > level), label="RST_N (x10)")
top.set(ylabel="code", title="Calibration at the typical corner")
top.legend(fontsize=7)
bottom.plot(us, 1e3 * cells)
bottom.axhspan(22.56, 25.44, color="0.92")
bottom.set(xlim=(0, 7), ylim=(18, 30), xlabel="time (us)", ylabel="cell current (mA)")
figure.tight_layout()
figure.savefig(output)
