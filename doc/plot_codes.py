"""Cell current against DAC code at each corner, transistors and the model's fitted line.

Usage: python3 doc/plot_codes.py doc/codes.png build/model/fit/tt build/model/fit/slow ...
Each folder holds the model_codes bench's codes.csv and its parameters as bias.json.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure.wrdata import BadData  # noqa: E402

WINDOW_MA = (22.56, 25.44)


def read(folder):
    try:
        table = np.genfromtxt(folder / "codes.csv", delimiter=",", names=True)
        parameters = json.loads((folder / "bias.json").read_text())
    except (OSError, ValueError) as error:
        raise BadData(f"{folder}: {error}") from None
    if table.size != 32 or not np.all(np.isfinite(table["cells_a"])):
        raise BadData(f"{folder / 'codes.csv'} does not hold 32 finite rows")
    return table, parameters


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    output = Path(sys.argv[1])
    try:
        runs = [read(Path(folder)) for folder in sys.argv[2:]]
    except BadData as error:
        sys.exit(f"plot_codes: {error}")

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    axes.axhspan(*WINDOW_MA, color="0.9", label="calibrated window")
    for table, parameters in runs:
        codes = table["code"]
        scale = 50e-6 / table["iref_pin_a"]
        points = axes.plot(codes, 1e3 * table["cells_a"] * scale, "o", markersize=3,
                           label=f"{parameters['corner']} (fixed part {parameters['icq_fixed_lsb']:.1f} LSB)")
        line = parameters["icq_unit_ma"] * (parameters["icq_fixed_lsb"] + codes)
        axes.plot(codes, line, "-", color=points[0].get_color(), linewidth=1)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("cell current at 50 uA IREF (mA)")
    axes.set_title("Cell current against code: extracted core (points), model fit (lines)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
