"""Output third-order intercept at 6 GHz from the twotone bench's drives."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import linearity, wrdata  # noqa: E402

DRIVES_DBM = (-24, -19, -14)
LOW, HIGH = 5.8e9, 6.2e9
SPAN = 5e-9

folder = Path(os.environ["SIGNOFF_DIR"])
levels, steps = [], []
for drive in DRIVES_DBM:
    time, (output, source) = wrdata.read(folder / f"drive{drive}.tdata", 2)
    steps.append(linearity.held_step(time, SPAN, 2 * HIGH - LOW, even=True))
    levels.append(linearity.two_tone_levels(time, output, source, LOW, HIGH, SPAN))
inputs, fundamentals, thirds = (np.array(column) for column in zip(*levels))
print(f"step_ps = {1e12 * max(steps):.4f}")
for number, (pin, fundamental, third) in enumerate(levels, 1):
    print(f"pin{number}_dbm = {pin:.4f}")
    print(f"pout{number}_dbm = {fundamental:.4f}")
    print(f"im3_{number}_dbm = {third:.4f}")

# slopes between neighbouring drives, then the intercept over all of them
for number in range(1, len(inputs)):
    step = inputs[number] - inputs[number - 1]
    print(f"pout_slope{number} = {(fundamentals[number] - fundamentals[number - 1]) / step:.4f}")
    print(f"im3_slope{number} = {(thirds[number] - thirds[number - 1]) / step:.4f}")
intercept, slope = linearity.intercept_dbm(inputs, fundamentals, thirds)
print(f"im3_slope = {slope:.4f}")
print(f"oip3_dbm = {intercept:.4f}")
