"""Fit of the dpa_amp model's power-down from the amplifier with EN low and its wake-up, and the model against them."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dpa_measure import model_fit, sparams, spice, wrdata  # noqa: E402
from dpa_measure.spice import run  # noqa: E402
from model_decks import (BENCHES, SWEEP, TOP, BenchError, model_deck, run_bench, run_folder,  # noqa: E402
                         transistor_deck)

# EN is low at the start, rises at 100 ns and falls again at 1.7 us, each edge 1 ns long. The
# supply currents are read over 20 to 90 ns, and the wake-up has 1.6 us, room for the 1 us
# budget. The on current is read over the last 200 ns before the fall.
RISE = 100e-9
FALL = 1700e-9
END = 2200e-9
READ = (20e-9, 90e-9)
ON_READ = (1500e-9, 1690e-9)
EN_PULSE = "ven en 0 dc 0 pwl(0 0 {0:.4g} 0 {1:.4g} {{vddl}} {2:.4g} {{vddl}} {3:.4g} 0)".format(
    RISE - 0.5e-9, RISE + 0.5e-9, FALL - 0.5e-9, FALL + 0.5e-9)
# The comparator's latch holds its state through power-down, but an operating point leaves it
# metastable with a crowbar current from VDDL, so the transient starts it from a defined state.
LATCH = ".ic v(xtop.xcomp.q)=0 v(xtop.xcomp.qb)={vddl}"


def body(instance, saves, cells, prefix, vddl):
    """S-parameters with EN low, then a transient from power-down through EN's rise and fall,
    with the clock held low.

    The operating points with everything off start in dynamic gmin stepping at every corner on
    the transistors, because HBT self-heating meets zero current there, but they converge.
    The supply currents are read in the transient, and not at the sp analysis's operating
    point, for the latch's sake. The on state is read at the end of the wake-up and not from
    an operating point, which failed every fallback at slow.
    """
    return "\n".join([
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50", instance, ".control",
        f"alter @vclk[pulse] = [ 0 {vddl} 1 0.5n 0.5n 49.5n 100n ]",
        SWEEP, f"wrdata {prefix}.sdata S_1_1 S_2_1 S_1_2 S_2_2",
        f"save {saves} vvcc#branch vvddl#branch v(iref) v(vcc_ok)", f"tran 1n {END:.4g} 0 2n", cells,
        "let vcc_current = -i(vvcc)", "let vddl_current = -i(vvddl)",
        *(f"meas tran {name} avg {vector} from={READ[0]:.4g} to={READ[1]:.4g}" for name, vector in
          (("cells_off", "cells"), ("vcc_off", "vcc_current"), ("vddl_off", "vddl_current"), ("iref_off", "v(iref)"),
           ("vcc_ok_off", "v(vcc_ok)"))),
        'echo "offpoint $&cells_off $&vcc_off $&vddl_off $&iref_off $&vcc_ok_off"',
        f"wrdata {prefix}.tdata cells", ".endc"])


def off_point(output):
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("offpoint ")]
    if len(rows) != 1 or len(rows[0]) != 5:
        raise BenchError("the power-down transient did not print one row of currents")
    return [float(value) for value in rows[0]]


def in_band(network, row, column):
    inside = (network.f >= sparams.BAND[0]) & (network.f <= sparams.BAND[1])
    return network.s_db[inside, row, column]


def main():
    folder = run_folder()
    vddl = float(os.environ["SIGNOFF_VDDL"])
    figures = {}

    # transistor run
    cells_current = f".include {BENCHES}/cells.inc"
    output = run(folder, "modes_cells", transistor_deck(
        "model_modes: EN low, then its rise and fall at code 16, extracted core",
        body(f"{EN_PULSE}\n{TOP}\n{cells_current}\n{LATCH}", "v(vcc) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch",
             "cellcurrent", "cells", vddl)))
    cells_off, vcc_off, vddl_off, iref_off, vcc_ok_off = off_point(output)
    network = sparams.read_network(folder / "cells.sdata")
    time_cells, (cells,) = wrdata.read(folder / "cells.tdata", 1)
    on = model_fit.settled_value(time_cells, cells, *ON_READ)

    # fit
    lags = model_fit.wake_fit(time_cells, cells, RISE, FALL, on)
    parameters = model_fit.off_state(vcc_off, vddl_off, iref_off, 50e-6 - iref_off / 1e6, on, cells_off)
    parameters.update(model_fit.fit_off_network(network.f, network.s, sparams.BAND))
    parameters["wake_tau_ns"], parameters["sleep_tau_ns"] = lags["wake_tau_ns"], lags["sleep_tau_ns"]
    fitted = {name: parameters[name] for name in spice.MODES_NAMES}
    corner = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddl": vddl, "temp": float(os.environ["SIGNOFF_TEMP"])}
    (folder / "parameters.json").write_text(json.dumps(corner | fitted, indent=1) + "\n")

    # The model at the same corner. Its card leaves the gain and bias at the model's defaults,
    # which move neither its EN-low state nor its lags. Its cells are read as its VCC current,
    # which follows the same state.
    card = spice.model_card(fitted, spice.MODES_NAMES)
    (folder / "dpa_amp.model").write_text(
        f"* dpa_amp parameters fitted at {corner['corner']} by benches/model_modes.py\n" + card + "\n")
    output = run(folder, "modes_model", model_deck("model_modes: dpa_amp, EN low, then its rise and fall", card,
                                                   body("", "", "let cells = -i(vvcc)", "model", vddl), enable=EN_PULSE))
    _, model_vcc, model_vddl, model_iref, model_vcc_ok = off_point(output)
    model_network = sparams.read_network(folder / "model.sdata")
    time, (model_current,) = wrdata.read(folder / "model.tdata", 1)
    model_on = model_fit.settled_value(time, model_current, *ON_READ)
    model_lags = model_fit.wake_fit(time, model_current, RISE, FALL, model_on)

    # figures
    figures["pd_current_ua"] = 1e6 * (vcc_off + vddl_off)
    figures["model_pd_current_ua"] = 1e6 * (model_vcc + model_vddl)
    figures["pd_current_err_ua"] = abs(figures["model_pd_current_ua"] - figures["pd_current_ua"])
    figures["pd_cells_ua"] = 1e6 * cells_off
    figures["iref_pin_off_v"] = iref_off
    figures["model_iref_pin_off_v"] = model_iref
    figures["vcc_ok_off_v"] = vcc_ok_off
    figures["model_vcc_ok_off_v"] = model_vcc_ok
    figures["s21_off_max_db"] = float(np.max(in_band(network, 1, 0)))
    figures["model_s21_off_max_db"] = float(np.max(in_band(model_network, 1, 0)))
    figures["s21_off_err_db"] = float(np.max(np.abs(in_band(model_network, 1, 0) - in_band(network, 1, 0))))
    figures["s11_off_err_db"] = float(np.max(np.abs(in_band(model_network, 0, 0) - in_band(network, 0, 0))))
    figures["s22_off_err_db"] = float(np.max(np.abs(in_band(model_network, 1, 1) - in_band(network, 1, 1))))
    figures["on_ma"] = 1e3 * on
    for name in ("wake_ns", "sleep_ns"):
        figures[name] = lags[name]
        figures[f"model_{name}"] = model_lags[name]
    figures["wake_err_ns"] = abs(model_lags["wake_ns"] - lags["wake_ns"])
    figures["sleep_err_ns"] = abs(model_lags["sleep_ns"] - lags["sleep_ns"])

    # The cells wake after a delay, which a first-order lag matched at 1 % does not have, so the
    # time to half the on current is given beside it.
    for source, record, current in (("", (time_cells, cells), on), ("model_", (time, model_current), model_on)):
        waking = record[0] < FALL
        figures[f"{source}wake_half_ns"] = 1e9 * model_fit.settling_time(
            record[0][waking], record[1][waking], RISE, current, current / 2)
    return {**figures, **fitted}


if __name__ == "__main__":
    run_bench(main, "model_modes")
