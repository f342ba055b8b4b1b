"""Gain, PAE and 1 dB compression point from the psweep bench's drives."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import compression, linearity, wrdata  # noqa: E402

DRIVES_DBM = range(-16, 7, 2)
FREQUENCY = 6e9
PERIODS = 10


def read(folder, vcc, vddl):
    """Input, output and DC power of each drive that the bench wrote in folder."""
    points = []
    for drive in DRIVES_DBM:
        time, (output, source, vcc_current, vddl_current) = wrdata.read(folder / f"drive{drive}.tdata", 4)
        linearity.held_step(time, PERIODS / FREQUENCY, FREQUENCY, linearity.TONE_POINTS)
        points.append(compression.drive_point(time, output, source, vcc_current, vddl_current, vcc, vddl, FREQUENCY, PERIODS))
    return [list(column) for column in zip(*points)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    inputs, outputs, supplies = read(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]))
    efficiency = compression.pae_pct(outputs, inputs, supplies)
    for number, (pin, pout, pdc, pae) in enumerate(zip(inputs, outputs, supplies, efficiency), 1):
        print(f"pin{number}_dbm = {pin:.4f}")
        print(f"pout{number}_dbm = {pout:.4f}")
        print(f"pdc{number}_mw = {1e3 * pdc:.3f}")
        print(f"pae{number}_pct = {pae:.3f}")
    print(f"gain_ss_db = {outputs[0] - inputs[0]:.4f}")
    print(f"op1db_dbm = {compression.output_at_compression(inputs, outputs, 1.0):.3f}")
    print(f"pae_8dbm_pct = {compression.at_output(8.0, inputs, outputs, efficiency):.3f}")
    print(f"pae_peak_pct = {max(efficiency):.3f}")


if __name__ == "__main__":
    main()
