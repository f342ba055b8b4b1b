"""Peak Vce and Vcb and mean base currents of cells 1 and 4 against their quiescent ones, from the ratings bench's records."""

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
SWEEP_STEPS = 8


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


quiescents = {}
for cell in CELLS:
    for kind, current in zip(("ce", "cb"), base_currents(quiescent, cell)):
        if current[0] <= 0:
            raise BadData(f"the quiescent base current of cell {cell}'s {kind.upper()} devices is not positive")
        print(f"ib_quiescent_{kind}{cell}_ua = {1e6 * current[0]:.4f}")
        quiescents[kind, cell] = current[0]



def mean_base_currents(vectors, frequency):
    """Each probed device's mean base current over whole periods, and its ratio to the quiescent one.

    The coupling capacitors carry no mean current, so the feed's mean drop is the base's.
    """
    time = vectors["time"]
    for cell in CELLS:
        for kind, current in zip(("ce", "cb"), base_currents(vectors, cell)):
            mean = wave.average(time, current, time[-1] - PERIODS / frequency, time[-1])
            yield cell, kind, mean, mean / quiescents[kind, cell]


vce_peaks, vcb_peaks, means, ratios = [], [], [], []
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

    for cell, kind, mean, ratio in mean_base_currents(vectors, frequency):
        print(f"ib_mean_{kind}{cell}_{ghz}g_ua = {1e6 * mean:.4f}")
        means.append(mean)
        ratios.append(ratio)
    if ghz == 3:
        sweep = [(pout, min(ratios))]

# 3 GHz drive raised past 8 dBm in the bench's steps: the least ratio over the sweep, and
# where the first base current reverses if one does
for count in range(1, SWEEP_STEPS + 1):
    vectors = rawfile.read(folder / f"ratings_3g_sweep{count}.raw")
    pout = tone.power_dbm(tone.amplitude(vectors["time"], vectors["v(rfout)"], 3e9, PERIODS))
    ratio = min(ratio for *_, ratio in mean_base_currents(vectors, 3e9))
    print(f"sweep_3g_{count}_pout_dbm = {pout:.4f}")
    print(f"sweep_3g_{count}_ib_ratio = {ratio:.4f}")
    sweep.append((pout, ratio))
least_pout, least_ratio = min(sweep, key=lambda point: point[1])
print(f"ib_ratio_sweep_min = {least_ratio:.4f}")
print(f"ib_ratio_sweep_min_pout_dbm = {least_pout:.4f}")
print(f"sweep_3g_top_pout_dbm = {sweep[-1][0]:.4f}")
if sweep[0][1] < 0:
    print("a probed base current is reversed already at 8 dBm")
elif least_ratio < 0:
    print(f"ib_reverse_pout_3g_dbm = {wave.first_fall_through_zero(sweep):.4f}")

print(f"vce_peak_max_v = {max(vce_peaks):.4f}")
print(f"vcb_peak_max_v = {max(vcb_peaks):.4f}")
print(f"ib_mean_min_ua = {1e6 * min(means):.4f}")
print(f"ib_ratio_min = {min(ratios):.4f}")
