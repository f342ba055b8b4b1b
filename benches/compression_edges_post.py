"""Compression at 8 dBm output at the band edges, from the compression_edges bench's drives."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import compression, linearity, wrdata  # noqa: E402

TARGET_DBM = 8.0
# The drives near 8 dBm out are 2 dB apart, because three drives from -15 to +2 dBm
# overstate the compression that the gain curve interpolates.
DRIVES_DBM = (-15, -4, -2, 0)
# read over the last 1.6 ns or so, whole periods of each tone
PERIODS = {3: 5, 10: 16}

folder = Path(os.environ["SIGNOFF_DIR"])
found, steps = {}, []
for ghz, periods in PERIODS.items():
    levels = []
    for drive in DRIVES_DBM:
        time, waves = wrdata.read(folder / f"drive{ghz}g{drive}.tdata", 2)
        steps.append(linearity.held_step(time, periods / (ghz * 1e9), ghz * 1e9, linearity.TONE_POINTS))
        levels.append(compression.drive_levels(time, *waves, ghz * 1e9, periods))
    inputs, outputs = zip(*levels)
    print(f"step_{ghz}g_ps = {1e12 * max(steps[-len(DRIVES_DBM):]):.4f}")
    for number, pout in enumerate(outputs, 1):
        print(f"pout{number}_{ghz}g_dbm = {pout:.4f}")
    print(f"gain_ss_{ghz}g_db = {outputs[0] - inputs[0]:.4f}")
    found[ghz] = compression.compression_at(TARGET_DBM, inputs, outputs)
    print(f"comp_{ghz}g_db = {found[ghz]:.4f}")
print(f"comp_edges_db = {max(found.values()):.4f}")
