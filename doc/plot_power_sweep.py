"""Gain and PAE against output power at 6 GHz, from the psweep bench's runs at tt and slow.

Usage: python3 doc/plot_power_sweep.py build/datasheet/psweep/spec/psweep doc/power_sweep.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.psweep_post import DRIVES_DBM  # noqa: E402
from dpa_measure import figures  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

CORNERS = ("tt", "slow")
SUMMARY = ("gain_ss_db", "op1db_dbm", "pae_8dbm_pct", "pae_peak_pct")


def read(folder):
    """Input, output and PAE of each drive, and the summary figures, from the post script's log."""
    count = len(DRIVES_DBM)
    names = [f"{kind}{number}_{unit}" for number in range(1, count + 1)
             for kind, unit in (("pin", "dbm"), ("pout", "dbm"), ("pae", "pct"))]
    values = figures.read(folder / "post.log", names + list(SUMMARY))
    column = lambda kind, unit: np.array([values[f"{kind}{number}_{unit}"] for number in range(1, count + 1)])
    inputs = column("pin", "dbm")
    if np.any(np.abs(inputs - np.array(DRIVES_DBM)) > 0.1):
        raise BadData(f"{folder}: the drives are not {list(DRIVES_DBM)} dBm")
    return inputs, column("pout", "dbm"), column("pae", "pct"), {name: values[name] for name in SUMMARY}


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        runs = {corner: read(folder / corner) for corner in CORNERS}
    except BadData as error:
        sys.exit(f"plot_power_sweep: {error}")

    figure, gain_axis = plt.subplots(figsize=(7, 3.6), dpi=90)
    pae_axis = gain_axis.twinx()
    for (corner, (inputs, outputs, efficiency, summary)), color in zip(runs.items(), ("C0", "C1")):
        gain_axis.plot(outputs, outputs - inputs, "o-", color=color, markersize=3,
                       label=f"gain {corner} (OP1dB {summary['op1db_dbm']:.1f} dBm)")
        pae_axis.plot(outputs, efficiency, "s--", color=color, markersize=3,
                      label=f"PAE {corner} ({summary['pae_8dbm_pct']:.1f} % at 8 dBm)")
    gain_axis.axvline(8, color="k", linewidth=0.8, linestyle=":")
    gain_axis.set(xlabel="output power (dBm)", ylabel="gain (dB)", ylim=(4, 14),
                  title="Gain (solid) and PAE (dashed) at 6 GHz")
    pae_axis.set(ylabel="PAE (%)", ylim=(0, 25))
    gain_axis.grid(color="0.9")
    lines = gain_axis.get_legend_handles_labels()
    more = pae_axis.get_legend_handles_labels()
    gain_axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
