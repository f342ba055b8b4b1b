"""Figures of the VCC ramp bench: the supply at the vcc_ok rise, the search and the calibrated current."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import logic, wave, wrdata  # noqa: E402

SETTLED = 0.3e-6

folder = Path(os.environ["SIGNOFF_DIR"])
level = float(os.environ["SIGNOFF_VDDL"]) / 2

# vcc_ok must keep the search from starting until VCC is up
time, (clock, reset_n, done, vcc_ok, d4, d3, d2, d1, d0, vcc, cells, vcc_current, vddl_current) = wrdata.read(
    folder / "ramp.tdata", 13)
released = logic.crossings(time, reset_n, level)
if not len(released):
    sys.exit("reset is never released")
rose = logic.crossings(time, vcc_ok, level)
rose = rose[rose > released[-1]]
if not len(rose):
    sys.exit("vcc_ok never rises after reset release")
finished = logic.crossings(time, done, level)
finished = finished[finished > released[-1]]
if not len(finished):
    sys.exit("CAL_DONE never rises")
if finished[0] < rose[0]:
    sys.exit(f"CAL_DONE rose at {finished[0]:.4g} s, before vcc_ok at {rose[0]:.4g} s")
start = finished[0] + SETTLED
if time[-1] - start < SETTLED:
    sys.exit(f"CAL_DONE rose at {finished[0]:.4g} s, too late to read the current")
print(f"vccok_volts = {wave.level_at(time, vcc, rose[0]):.4f}")
print(f"cycles_from_reset = {logic.cycles_to_done(time, clock, reset_n, done, level)}")
print(f"code = {wave.code_at(time, [d4, d3, d2, d1, d0], time[-1], level)}")
print(f"icq_ma = {1e3 * wave.average(time, cells, start, time[-1]):.4f}")
