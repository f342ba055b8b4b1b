"""Figures of the system bench: calibration cycles, quiescent current, DC power and 6 GHz gain."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import logic, tone, wave, wrdata  # noqa: E402

FREQUENCY = 6e9
PERIODS = 12
TONE_START = 7e-6
SETTLED = 0.3e-6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
level = vddl / 2

# calibration from an operating point with the supplies up
time, (clock, reset_n, done, vcc_ok, d4, d3, d2, d1, d0, output, source, cells, vcc_current, vddl_current) = wrdata.read(
    folder / "system.tdata", 14)
print(f"cal_cycles = {logic.cycles_to_done(time, clock, reset_n, done, level)}")
finished = logic.crossings(time, done, level)[0]
start, stop = finished + SETTLED, TONE_START - 10e-9
print(f"code = {wave.code_at(time, [d4, d3, d2, d1, d0], stop, level)}")
print(f"icq_ma = {1e3 * wave.average(time, cells, start, stop):.4f}")
supply_watts = vdd * wave.average(time, vcc_current, start, stop) - vddl * wave.average(time, vddl_current, start, stop)
print(f"pdc_mw = {1e3 * supply_watts:.3f}")
gain = tone.power_dbm(tone.amplitude(time, output, FREQUENCY, PERIODS)) - tone.available_dbm(
    tone.amplitude(time, source, FREQUENCY, PERIODS))
print(f"gain_6g_db = {gain:.4f}")

