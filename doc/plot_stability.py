"""Edwards-Sinsky mu over the sp bench's whole sweep at each corner.

Usage: python3 doc/plot_stability.py build/datasheet/sp/spec/sp doc/stability.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import sparams  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402



def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        networks = sparams.read_corners(folder)
    except BadData as error:
        sys.exit(f"plot_stability: {error}")

    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=90)
    axis.axvspan(sparams.BAND[0] / 1e9, sparams.BAND[1] / 1e9, color="0.9", label="3 to 10 GHz")
    for corner, net in networks.items():
        stability = sparams.mu(net)
        least = stability.argmin()
        axis.plot(net.f / 1e9, stability, label=f"{corner} (least {stability[least]:.3f} at {net.f[least] / 1e9:.1f} GHz)")
    axis.axhline(1, color="k", linewidth=0.8, linestyle="--")
    axis.set(xscale="log", yscale="log", xlim=(sparams.STABILITY_BAND[0] / 1e9, sparams.STABILITY_BAND[1] / 1e9),
             ylim=(0.95, 5), xlabel="frequency (GHz)", ylabel="mu", title="Edwards-Sinsky mu, calibrated bias")
    axis.set_yticks([1, 1.5, 2, 3, 4, 5], labels=["1", "1.5", "2", "3", "4", "5"])
    axis.minorticks_off()
    axis.set_xticks([0.1, 0.3, 1, 3, 10, 30, 50], labels=["0.1", "0.3", "1", "3", "10", "30", "50"])
    axis.grid(color="0.85")
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
