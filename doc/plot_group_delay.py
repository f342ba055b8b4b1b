"""Group delay of S21 across the band at each corner, from the sp bench's runs.

Usage: python3 doc/plot_group_delay.py build/datasheet/sp/spec/sp doc/group_delay.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import group_delay, sparams  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402



def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    curves = {}
    try:
        for corner, net in sparams.read_corners(folder).items():
            curves[corner] = group_delay.in_band(net.f, net.s[:, 1, 0], *sparams.BAND)
    except BadData as error:
        sys.exit(f"plot_group_delay: {error}")

    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=90)
    for corner, (frequency, delay) in curves.items():
        axis.plot(frequency / 1e9, 1e12 * delay, label=corner)
    axis.set(xlim=(3, 10), xlabel="frequency (GHz)", ylabel="group delay (ps)", title="Group delay of S21")
    axis.grid(color="0.9")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
