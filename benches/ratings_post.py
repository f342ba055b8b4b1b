"""Peak Vce and Vcb and mean base currents of cells 1 and 4, from the ratings bench's records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import rawfile, tone, wave  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

TARGET_DBM = 8.0
PERIODS = 5
CE_DEVICES = 16
CB_DEVICES = 8
FEED_CURRENT = 1e-6
CELLS = (1, 4)


def net(vectors, name):
    """A net under its schematic name, or under its extracted one (x1/n becomes x1_n)."""
    inner, _, last = name.rpartition(".")
    head, _, cell = inner.partition(".xcore.")
    if not cell:
        return rawfile.pick(vectors, f"v({name})")
    return rawfile.pick(vectors, f"v({name})", f"v({head}.xcore.{cell.replace('.', '_')}_{last})")


folder = Path(os.environ["SIGNOFF_DIR"])

# base current of one device of a group: the mean drop across its feed, over the feed's resistance
quiescent = rawfile.read(folder / "ratings_op.raw")
feed_ce = quiescent["v(feedce)"][0] / FEED_CURRENT
feed_cb = quiescent["v(feedcb)"][0] / FEED_CURRENT
if not (500 < feed_ce < 2e3 and 1.5e3 < feed_cb < 5e3):
    raise BadData(f"feed resistances of {feed_ce:.0f} and {feed_cb:.0f} ohm are not the cells' 1.1 and 2.9 kohm")


def base_currents(vectors, cell):
    ce = (net(vectors, "xtop.xcore.bce") - net(vectors, f"xtop.xcore.xcell{cell}.bb")) / feed_ce / CE_DEVICES
    cb = (net(vectors, "xtop.xcore.bcb") - net(vectors, f"xtop.xcore.xcell{cell}.cbb")) / feed_cb / CB_DEVICES
    return ce, cb


ce, cb = base_currents(quiescent, 1)
print(f"ib_quiescent_ce_ua = {1e6 * ce[0]:.4f}")
print(f"ib_quiescent_cb_ua = {1e6 * cb[0]:.4f}")

vce_peaks, vcb_peaks, means = [], [], []
for ghz in (3, 6):
    vectors = rawfile.read(folder / f"ratings_{ghz}g.raw")
    time = vectors["time"]
    frequency = ghz * 1e9
    pout = tone.power_dbm(tone.amplitude(time, vectors["v(rfout)"], frequency, PERIODS))
    if abs(pout - TARGET_DBM) > 0.1:
        raise BadData(f"the output is {pout:.3f} dBm at {ghz} GHz, not {TARGET_DBM} dBm")
    print(f"pout_{ghz}g_dbm = {pout:.4f}")

    for cell in CELLS:
        collector_ce = net(vectors, f"xtop.ce{cell}")
        emitter_cb, collector_cb = net(vectors, f"xtop.em{cell}"), net(vectors, f"xtop.out{cell}")
        base_ce = net(vectors, f"xtop.xcore.xcell{cell}.bb")
        base_cb = net(vectors, f"xtop.xcore.xcell{cell}.cbb")
        emitter_ce = net(vectors, f"xtop.xcore.xcell{cell}.xce1.e1")

        peaks = {"ce": np.max(collector_ce - emitter_ce), "cb": np.max(collector_cb - emitter_cb)}
        for kind, value in peaks.items():
            print(f"vce_peak_{kind}{cell}_{ghz}g_v = {value:.4f}")
        vce_peaks += peaks.values()

        for kind, value in (("ce", np.max(collector_ce - base_ce)), ("cb", np.max(collector_cb - base_cb))):
            print(f"vcb_peak_{kind}{cell}_{ghz}g_v = {value:.4f}")
            vcb_peaks.append(value)

        # mean over whole periods; the coupling capacitors carry no mean current
        for kind, current in zip(("ce", "cb"), base_currents(vectors, cell)):
            mean = wave.average(time, current, time[-1] - PERIODS / frequency, time[-1])
            print(f"ib_mean_{kind}{cell}_{ghz}g_ua = {1e6 * mean:.4f}")
            means.append(mean)

print(f"vce_peak_max_v = {max(vce_peaks):.4f}")
print(f"vcb_peak_max_v = {max(vcb_peaks):.4f}")
print(f"ib_mean_min_ua = {1e6 * min(means):.4f}")
