"""Figures of the system bench: reset search, supply and gain, power-down, wake-up and the calibration request."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import logic, modes, tone, wave, wrdata  # noqa: E402

FREQUENCY = 6e9
PERIODS = 12
SETTLED = 0.3e-6
WAKE_BAND = 0.01
REQUEST_SEEN = 0.4e-6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
level = vddl / 2

time, (clock, reset_n, enable, request, done, vcc_ok, d4, d3, d2, d1, d0, output, source, cells, vcc_current,
       vddl_current) = wrdata.read(folder / "system.tdata", 16)
bits = [d4, d3, d2, d1, d0]
clock_edges = logic.crossings(time, clock, level)

# reset search with the supplies up, and the calibrated amplifier until EN falls
released = modes.first_after(logic.crossings(time, reset_n, level), 0, "reset release")
finished = modes.first_after(logic.crossings(time, done, level), released, "CAL_DONE rise")
print(f"cal_cycles = {modes.edges_between(time, clock, released, finished, level)}")
disabled = modes.first_after(logic.crossings(time, enable, level, rising=False), finished, "EN fall")
start, stop = finished + SETTLED, disabled - 10e-9
reset_code = wave.code_at(time, bits, stop, level)
print(f"code = {reset_code}")
calibrated = wave.average(time, cells, start, stop)
print(f"icq_ma = {1e3 * calibrated:.4f}")
supply_watts = vdd * wave.average(time, vcc_current, start, stop) - vddl * wave.average(time, vddl_current, start, stop)
print(f"pdc_mw = {1e3 * supply_watts:.3f}")

# power-down with the clock held
enabled = modes.first_after(logic.crossings(time, enable, level), disabled, "EN rise")
held = clock_edges[clock_edges < disabled][-1]
if ((clock_edges > held) & (clock_edges < enabled)).any():
    sys.exit("the clock ran during power-down")
print(f"pd_cells_ua = {1e6 * wave.average(time, cells, enabled - 0.1e-6, enabled):.4f}")
if wave.code_at(time, bits, enabled - 10e-9, level) != reset_code:
    sys.exit("the code changed in power-down")
if wave.level_at(time, done, enabled - 10e-9) < level:
    sys.exit("CAL_DONE fell in power-down")

# wake-up, clock still held
restarted = clock_edges[clock_edges > enabled]
wake_stop = restarted[0] if len(restarted) else time[-1]
print(f"wake_us = {1e6 * modes.settling_time(time, cells, enabled, wake_stop, calibrated, WAKE_BAND):.4f}")
if not len(restarted):
    sys.exit(0)

# calibration request
asked = modes.first_after(logic.crossings(time, request, level), enabled, "CAL_REQ rise")
if wave.level_at(time, done, asked + REQUEST_SEEN) > level:
    sys.exit(f"CAL_DONE was still high {1e6 * REQUEST_SEEN:g} us after the request")
answered = modes.first_after(logic.crossings(time, done, level), asked, "CAL_DONE rise after the request")
print(f"request_cycles = {modes.edges_between(time, clock, asked, answered, level)}")
tone_start = time[-1] - 2 * PERIODS / FREQUENCY
request_code = wave.code_at(time, bits, tone_start, level)
print(f"request_code = {request_code}")
print(f"request_code_change = {request_code - reset_code}")
print(f"icq_request_ma = {1e3 * wave.average(time, cells, answered + SETTLED, tone_start - 10e-9):.4f}")

# gain on the last periods of the tone
gain = tone.power_dbm(tone.amplitude(time, output, FREQUENCY, PERIODS)) - tone.available_dbm(
    tone.amplitude(time, source, FREQUENCY, PERIODS))
print(f"gain_6g_db = {gain:.4f}")
