"""DAC code and cell current through the start-up calibration, from the system bench's run at one corner.

Usage: python3 doc/plot_calibration.py build/datasheet/system/spec/system/tt doc/calibration.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import figures, wrdata  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

WINDOW_MA = (22.56, 25.44)
END_US = 5.6


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        time, (clock, reset_n, enable, request, done, vcc_ok, d4, d3, d2, d1, d0, rf_out, rf_source, cells, vcc_current,
               vddl_current) = wrdata.read(folder / "system.tdata", 16)
        if time[-1] < END_US * 1e-6:
            raise BadData(f"{folder / 'system.tdata'} ends at {1e6 * time[-1]:.3g} us, before {END_US} us")
        result = figures.read(folder / "post.log", ["cal_cycles", "code", "icq_ma"])
    except BadData as error:
        sys.exit(f"plot_calibration: {error}")

    level = 0.5 * np.max(reset_n)
    code = sum(weight * (bit > level) for weight, bit in zip((16, 8, 4, 2, 1), (d4, d3, d2, d1, d0)))
    us = 1e6 * time
    released = us[np.argmax(reset_n > level)]
    finished = us[np.argmax(done > level)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.6), dpi=90, sharex=True)
    top.step(us, code, where="post", label="DAC code")
    top.set(ylim=(-1, 33), yticks=[0, 8, 16, 24, 32], ylabel="DAC code",
            title=f"Calibration at tt: {result['cal_cycles']:.0f} clock cycles to code {result['code']:.0f}")
    bottom.plot(us, 1e3 * cells, label="cell current")
    bottom.axhspan(*WINDOW_MA, color="0.9", label="24 mA within 6 %")
    bottom.set(xlim=(0, END_US), ylim=(18, 30), xlabel="time (us)", ylabel="cell current (mA)")
    for axis in (top, bottom):
        axis.axvline(released, color="C2", linewidth=0.8, linestyle="--")
        axis.axvline(finished, color="C3", linewidth=0.8, linestyle="--")
    top.annotate("RST_N released", (released, 30), xytext=(3, 0), textcoords="offset points", fontsize=7, color="C2")
    top.annotate("CAL_DONE", (finished, 30), xytext=(3, 0), textcoords="offset points", fontsize=7, color="C3")
    bottom.annotate(f"{result['icq_ma']:.2f} mA", (END_US, result["icq_ma"]), xytext=(-40, 6),
                    textcoords="offset points", fontsize=7)
    bottom.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
