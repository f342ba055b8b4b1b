"""Figures of the modes bench: the reset search, power-down, wake-up and the calibration request."""

import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import logic, modes, wave, wrdata  # noqa: E402

SETTLED = 0.3e-6
WAKE_BAND = 0.01

folder = Path(os.environ["SIGNOFF_DIR"])
vddl = float(os.environ["SIGNOFF_VDDL"])
level = vddl / 2
plot = float(os.environ.get("SIGNOFF_PLOT", "0")) > 0

time, (clock, reset_n, enable, request, done, vcc_ok, d4, d3, d2, d1, d0, output, cells, vcc_current,
       vddl_current) = wrdata.read(folder / "modes.tdata", 15)
bits = [d4, d3, d2, d1, d0]

# reset search, with the clock running
released = modes.first_after(logic.crossings(time, reset_n, level), 0, "reset release")
finished = modes.first_after(logic.crossings(time, done, level), released, "CAL_DONE rise")
print(f"reset_cycles = {modes.edges_between(time, clock, released, finished, level)}")
disabled = modes.first_after(logic.crossings(time, enable, level, rising=False), finished, "EN fall")
clock_edges = logic.crossings(time, clock, level)
last_edge = clock_edges[clock_edges < disabled][-1]
reset_code = wave.code_at(time, bits, last_edge + 20e-9, level)
print(f"reset_code = {reset_code}")
calibrated = wave.average(time, cells, finished + SETTLED, last_edge)
print(f"icq_cal_ma = {1e3 * calibrated:.4f}")

# power-down, clock stopped
enabled = modes.first_after(logic.crossings(time, enable, level), disabled, "EN rise")
restarted = clock_edges[clock_edges > enabled]
if len(clock_edges[(clock_edges > last_edge) & (clock_edges < enabled)]):
    sys.exit("the clock ran during power-down")
print(f"pd_cells_ua = {1e6 * wave.average(time, cells, enabled - SETTLED, enabled):.3f}")
print(f"pd_vcc_ua = {1e6 * wave.average(time, vcc_current, enabled - SETTLED, enabled):.3f}")
for name, when in (("pd_code", enabled - 10e-9), ("wake_code", enabled + 10e-9)):
    print(f"{name} = {wave.code_at(time, bits, when, level)}")
if wave.level_at(time, done, enabled - 10e-9) < level:
    sys.exit("CAL_DONE fell in power-down")

# wake-up, clock still stopped
wake_stop = restarted[0] if len(restarted) else time[-1]
wake = modes.settling_time(time, cells, enabled, wake_stop, calibrated, WAKE_BAND)
print(f"wake_us = {1e6 * wake:.4f}")
if plot:
    sys.exit(0)

# calibration request
asked = modes.first_after(logic.crossings(time, request, level), enabled, "CAL_REQ rise")
if wave.level_at(time, done, asked + 150e-9) > level:
    sys.exit("CAL_DONE did not fall after the request")
answered = modes.first_after(logic.crossings(time, done, level), asked, "CAL_DONE rise after the request")
print(f"request_cycles = {modes.edges_between(time, clock, asked, answered, level)}")
request_code = wave.code_at(time, bits, time[-1], level)
print(f"request_code = {request_code}")
print(f"request_code_change = {request_code - reset_code}")
if time[-1] - answered < SETTLED:
    sys.exit("CAL_DONE rose too late to read the current after the request")
print(f"icq_request_ma = {1e3 * wave.average(time, cells, answered + SETTLED, time[-1]):.4f}")
