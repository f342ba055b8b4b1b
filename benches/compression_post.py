"""Compression and PAE at 8 dBm output, from the compression bench's three drives."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import compression, linearity, wrdata  # noqa: E402

TARGET_DBM = 8.0
FREQUENCY = 6e9
PERIODS = 10

folder = Path(os.environ["SIGNOFF_DIR"])
vcc, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
points, steps = [], []
for drive in (1, 2, 3):
    time, waves = wrdata.read(folder / f"drive{drive}.tdata", 4)
    steps.append(linearity.held_step(time, PERIODS / FREQUENCY, FREQUENCY, linearity.TONE_POINTS))
    points.append(compression.drive_point(time, *waves, vcc, vddl, FREQUENCY, PERIODS))
    print(f"pin{drive}_dbm = {points[-1][0]:.4f}")
    print(f"pout{drive}_dbm = {points[-1][1]:.4f}")
inputs, outputs, supplies = (list(column) for column in zip(*points))
print(f"step_ps = {1e12 * max(steps):.4f}")

print(f"gain_ss_db = {outputs[0] - inputs[0]:.4f}")
print(f"comp_db = {compression.compression_at(TARGET_DBM, inputs, outputs):.4f}")
drive_dbm = compression.at_output(TARGET_DBM, inputs, outputs, inputs)
dc_watts = compression.at_output(TARGET_DBM, inputs, outputs, supplies)
print(f"pdc_8dbm_mw = {1e3 * dc_watts:.3f}")
print(f"pae_pct = {compression.pae_pct(TARGET_DBM, drive_dbm, dc_watts):.3f}")
