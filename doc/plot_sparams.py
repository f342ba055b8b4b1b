"""Plots the S-parameters and mu that the sp bench wrote at each corner.

Usage: python3 doc/plot_sparams.py build/signoff/dpa/spec/sp doc/sparams.png
It makes doc/sparams.png from a signoff run's sp folders.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import sparams  # noqa: E402

CORNERS = ("tt", "slow", "slow_cold", "fast")

folder, output = Path(sys.argv[1]), Path(sys.argv[2])
figure, (gain, stability) = plt.subplots(1, 2, figsize=(10, 4), dpi=90)
for corner in CORNERS:
    net = sparams.read_network(folder / corner / "sp.sdata")
    ghz = net.f / 1e9
    line, = gain.plot(ghz, net.s_db[:, 1, 0], label=f"S21 {corner}")
    gain.plot(ghz, net.s_db[:, 1, 1], "--", color=line.get_color(), label=f"S22 {corner}")
    gain.plot(ghz, net.s_db[:, 0, 0], ":", color=line.get_color(), label=f"S11 {corner}")
    stability.plot(ghz, sparams.mu(net), label=corner)

gain.axvspan(3, 10, color="0.92")
gain.axhline(8, color="k", linewidth=0.6)
gain.axhline(-7, color="k", linewidth=0.6)
gain.set(xlim=(0, 16), ylim=(-30, 16), xlabel="frequency (GHz)", ylabel="dB", title="S21 (solid), S22 (dashed), S11 (dotted)")
gain.legend(fontsize=6, ncol=2)
stability.axhline(1, color="k", linewidth=0.6)
stability.set(xscale="log", ylim=(0.9, 3), xlabel="frequency (GHz)", ylabel="mu", title="Edwards-Sinsky mu")
stability.legend(fontsize=7)
figure.tight_layout()
figure.savefig(output)
