"""Compression and PAE at 8 dBm output, from the compression bench's three drives."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import compression, tone, wrdata  # noqa: E402

TARGET_DBM = 8.0
FREQUENCY = 6e9
PERIODS = 10

folder = Path(os.environ["SIGNOFF_DIR"])
vcc, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
inputs, outputs, supplies = [], [], []
for drive in (1, 2, 3):
    time, (output, source, vcc_current, vddl_current) = wrdata.read(folder / f"drive{drive}.tdata", 4)
    inputs.append(tone.available_dbm(tone.amplitude(time, source, FREQUENCY, PERIODS)))
    outputs.append(tone.power_dbm(tone.amplitude(time, output, FREQUENCY, PERIODS)))
    window = time >= time[-1] - PERIODS / FREQUENCY
    supplies.append(-(vcc * np.mean(vcc_current[window]) + vddl * np.mean(vddl_current[window])))
    print(f"pin{drive}_dbm = {inputs[-1]:.4f}")
    print(f"pout{drive}_dbm = {outputs[-1]:.4f}")

print(f"gain_ss_db = {outputs[0] - inputs[0]:.4f}")
print(f"comp_db = {compression.compression_at(TARGET_DBM, inputs, outputs):.4f}")
drive_dbm = compression.at_output(TARGET_DBM, outputs, inputs)
dc_watts = compression.at_output(TARGET_DBM, outputs, supplies)
print(f"pdc_8dbm_mw = {1e3 * dc_watts:.3f}")
print(f"pae_pct = {compression.pae_pct(TARGET_DBM, drive_dbm, dc_watts):.3f}")
