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
from model_decks import BENCHES, SWEEP, TOP, BenchError, model_deck, run_bench, spice_init, transistor_deck  # noqa: E402

# EN falls at 20 ns and rises at 1020 ns, each edge 1 ns long, and the record runs 1.5 us past
# the rise, which leaves room for a wake-up up to the 1 us budget.
FALL = 20e-9
RISE = 1020e-9
END = 2520e-9
EN_PULSE = "ven en 0 pwl(0 {{vddl}} {0:.4g} {{vddl}} {1:.4g} 0 {2:.4g} 0 {3:.4g} {{vddl}})".format(
    FALL - 0.5e-9, FALL + 0.5e-9, RISE - 0.5e-9, RISE + 0.5e-9)
EN_LOW = "ven en 0 0"


def off_body(instance, cells, prefix):
    """Operating point and S-parameters with EN low."""
    return "\n".join([
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50", instance, ".control", "op", cells,
        "let ivcc = -i(vvcc)", "let ivddl = -i(vvddl)", "let viref = v(iref)", "let vok = v(vcc_ok)",
        'echo "offpoint $&cells $&ivcc $&ivddl $&viref $&vok"', SWEEP,
        f"wrdata {prefix}.sdata S_1_1 S_2_1 S_1_2 S_2_2", ".endc"])


def wake_body(instance, saves, current, prefix, vddl):
    """EN falls from the on state, settles in power-down and rises again, with the clock held low."""
    return "\n".join([
        "rsource rfin 0 50", "rload rfout 0 50", instance, ".control",
        f"alter @vclk[pulse] = [ 0 {vddl} 1 0.5n 0.5n 49.5n 100n ]", f"save {saves}",
        f"tran 1n {END:.4g} 0 2n", current, f"wrdata {prefix}.tdata wake", ".endc"])


def off_point(output):
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("offpoint ")]
    if len(rows) != 1 or len(rows[0]) != 5:
        raise BenchError("the EN-low operating point did not print one row")
    return [float(value) for value in rows[0]]


def in_band(network, row, column):
    inside = (network.f >= sparams.BAND[0]) & (network.f <= sparams.BAND[1])
    return network.s_db[inside, row, column]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    vddl = float(os.environ["SIGNOFF_VDDL"])
    figures = {}

    # transistor runs: the power-down operating point with its S-parameters, then a fall and a
    # wake-up from the on state at code 16
    cells_current = f".include {BENCHES}/cells.inc"
    output = run(folder, "off_cells", transistor_deck(
        "model_modes: amplifier with EN low, extracted core",
        off_body(f"{EN_LOW}\n{TOP}\n{cells_current}", "cellcurrent", "off_cells")))
    cells_off, vcc_off, vddl_off, iref_off, vcc_ok_off = off_point(output)
    network = sparams.read_network(folder / "off_cells.sdata")
    run(folder, "wake_cells", transistor_deck(
        "model_modes: EN fall and rise at code 16, extracted core",
        wake_body(f"{EN_PULSE}\n{TOP}\n{cells_current}",
                  "v(vcc) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch", "cellcurrent\nlet wake = cells",
                  "wake_cells", vddl)))
    time, (cells,) = wrdata.read(folder / "wake_cells.tdata", 1)

    # fit
    lags = model_fit.wake_fit(time, cells, FALL, RISE)
    on = 1e-3 * lags["on_ma"]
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
    output = run(folder, "off_model", model_deck("model_modes: dpa_amp with EN low", card,
                                                 off_body("", "let cells = 0", "off_model"), enable=EN_LOW))
    _, model_vcc, model_vddl, model_iref, model_vcc_ok = off_point(output)
    model_network = sparams.read_network(folder / "off_model.sdata")
    run(folder, "wake_model", model_deck("model_modes: dpa_amp, EN fall and rise", card,
                                         wake_body("", "vvcc#branch", "let wake = -i(vvcc)", "wake_model", vddl),
                                         enable=EN_PULSE))
    time, (model_current,) = wrdata.read(folder / "wake_model.tdata", 1)
    model_lags = model_fit.wake_fit(time, model_current, FALL, RISE)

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
    figures["s22_off_err_db"] = float(np.max(np.abs(in_band(model_network, 1, 1) - in_band(network, 1, 1))))
    figures["s21_off_fit_max_db"] = parameters["s21_off_fit_max_db"]
    figures["on_ma"] = lags["on_ma"]
    for name in ("wake_ns", "sleep_ns"):
        figures[name] = lags[name]
        figures[f"model_{name}"] = model_lags[name]
    figures["wake_err_ns"] = abs(model_lags["wake_ns"] - lags["wake_ns"])
    figures["sleep_err_ns"] = abs(model_lags["sleep_ns"] - lags["sleep_ns"])
    return {**figures, **fitted}


if __name__ == "__main__":
    run_bench(main, "model_modes")
