"""S21, S11 and S22 across the band at each corner, from the sp bench's runs.

Usage: python3 doc/plot_sparams.py build/datasheet/sp/spec/sp doc/sparams.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import sparams  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

PANELS = (("S21", 1, 0, 8, "min"), ("S11", 0, 0, -10, "max, stretch"), ("S22", 1, 1, -7, "max"))


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        networks = sparams.read_corners(folder)
    except BadData as error:
        sys.exit(f"plot_sparams: {error}")

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), dpi=90)
    for axis, (name, row, column, limit, kind) in zip(axes, PANELS):
        for corner, net in networks.items():
            band = (net.f >= sparams.BAND[0] * (1 - 1e-9)) & (net.f <= sparams.BAND[1] * (1 + 1e-9))
            axis.plot(net.f[band] / 1e9, net.s_db[band, row, column], label=corner)
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.annotate(f"{limit} dB ({kind})", (3.1, limit), xytext=(0, 3), textcoords="offset points", fontsize=7)
        axis.set(xlim=(3, 10), xlabel="frequency (GHz)", ylabel=f"{name} (dB)", title=name)
        axis.grid(color="0.9")
    axes[0].set_ylim(6, 16)
    for axis in axes[1:]:
        axis.set_ylim(-45, 0)
    axes[0].legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
