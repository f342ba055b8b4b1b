"""Cell current of each mismatch sample before and after calibration, from the icq bench's runs.

Usage: python3 doc/plot_icq_spread.py build/datasheet/icq/spec/icq doc/icq_spread.png
"""

import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import figures  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

SAMPLES = 20
TARGET_MA = 24.0
WINDOW_MA = (22.56, 25.44)


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if len(list(folder.glob("tt_sample_*"))) != SAMPLES:
            raise BadData(f"{folder} does not hold exactly {SAMPLES} tt samples")
        runs = [figures.read(folder / f"tt_sample_{number}" / "run.log", ["icq_untrimmed_ma", "icq_cal_ma"])
                for number in range(1, SAMPLES + 1)]
    except BadData as error:
        sys.exit(f"plot_icq_spread: {error}")
    numbers = range(1, SAMPLES + 1)
    untrimmed = [run["icq_untrimmed_ma"] for run in runs]
    calibrated = [run["icq_cal_ma"] for run in runs]

    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=90)
    axis.axhspan(*WINDOW_MA, color="0.9", label="24 mA within 6 %")
    axis.axhline(TARGET_MA, color="k", linewidth=0.6)
    for values, marker, name in ((untrimmed, "x", "untrimmed, code 16"), (calibrated, "o", "calibrated")):
        label = f"{name}: mean {statistics.mean(values):.2f} mA, sigma {statistics.stdev(values):.2f} mA"
        axis.plot(numbers, values, marker, markersize=5, label=label)
    axis.set(xlim=(0.5, SAMPLES + 0.5), xticks=list(numbers), xlabel="mismatch sample", ylabel="cell current (mA)",
             title="Cell quiescent current at tt, 20 mismatch samples")
    axis.tick_params(axis="x", labelsize=7)
    axis.grid(color="0.9")
    axis.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
