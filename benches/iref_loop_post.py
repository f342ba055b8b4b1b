"""Phase margin of the IREF input loop, from the iref_loop bench's two injections at each code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import loop, wrdata  # noqa: E402

CODES = (0, 16, 31)

folder = Path(os.environ["SIGNOFF_DIR"])
worst = None
for code in CODES:
    frequency, (drive_v, gate_v, _) = wrdata.read(folder / f"voltage{code}.adata", 3, complex_values=True)
    frequency_i, (_, _, probe_i) = wrdata.read(folder / f"current{code}.adata", 3, complex_values=True)
    if not np.array_equal(frequency, frequency_i):
        raise wrdata.BadData(f"the two injections at code {code} have different sweeps")

    # The probe current flows from the gate side into the driven side, and the unit
    # injection enters the driven side, so the driven side supplies -i - 1.
    gate_i = -probe_i
    drive_i = gate_i - 1
    gain = loop.middlebrook(-drive_v / gate_v, -drive_i / gate_i)
    margin, crossing = loop.phase_margin(frequency.real, gain)
    print(f"iref_loop_dc_db_code{code} = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"iref_loop_pm_deg_code{code} = {margin:.2f}")
    print(f"iref_loop_fc_mhz_code{code} = {crossing / 1e6:.3f}")
    if worst is None or margin < worst[0]:
        worst = (margin, crossing)

print(f"iref_loop_pm_deg = {worst[0]:.2f}")
print(f"iref_loop_fc_mhz = {worst[1] / 1e6:.3f}")
