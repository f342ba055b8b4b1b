"""Fit of the dpa_amp Verilog-A model's gain and bias from short runs of the amplifier, and its S21 against them."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dpa_measure import model_fit, sparams, spice, wrdata  # noqa: E402
from dpa_measure.spice import run  # noqa: E402
from model_decks import (BENCHES, SP_BODY, TRANSISTOR, BenchError, echoed, model_deck, small_signal_fit,  # noqa: E402
                         spice_init, transistor_deck)

FREQUENCY = 6e9
# The compression parameters are the model_linearity bench's, so this bench's card leaves them at
# the model's defaults, which act only well above the small signal of its runs.
CARD_NAMES = tuple(name for name in spice.MODEL_NAMES if not name.startswith("compression_"))


def code_points(output, width):
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("codepoint ")]
    if len(rows) != 32 or any(len(row) != width for row in rows):
        raise BenchError("the code sweep did not give 32 rows")
    return np.array(rows, float).T


def codes_body(instance, extra, cells, threshold, vddl):
    """Sets each of the 32 codes on the code sources and prints the currents at its operating point."""
    lines = ["rsource rfin 0 50", "rload rfout 0 50", instance, extra, ".control"]
    for code in range(32):
        lines += [f"alter vd{bit} dc = {vddl * (code >> bit & 1)}" for bit in range(4, -1, -1)]
        lines += ["op", cells, "let ivcc = -i(vvcc)", "let ivddl = -i(vvddl)", "let viref = v(iref)", threshold,
                  f'echo "codepoint {code} $&cells $&replica $&ivcc $&ivddl $&viref $&threshold"']
    return "\n".join(lines + [".endc"])


# The comparator flips when the drop across its target resistor equals the replica's own drop,
# so the replica current at the flip is read from the two drops without a latch decision.
THRESHOLD = "let threshold = replica * (v(vcc) - v(xtop.tgt)) / (v(vcc) - v(xtop.rep))"

# measurements

def code_sweep(output):
    codes, cells, replica, vcc_current, vddl_current, viref, threshold = code_points(output, 7)
    iref_pin = 50e-6 - viref / 1e6
    return codes, cells, replica, vcc_current, vddl_current, iref_pin, threshold


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    vddl = float(os.environ["SIGNOFF_VDDL"])
    figures = {}

    # transistor runs: S-parameters and the code sweep
    output = run(folder, "sp_cells", transistor_deck("model sp: calibrated amplifier, extracted core",
                                                     SP_BODY.format(instance=TRANSISTOR, name="cells")))
    figures["code"] = echoed(output, "code")
    network = sparams.read_network(folder / "cells.sdata")

    output = run(folder, "codes_cells", transistor_deck(
        "model codes: cell current against code, extracted core",
        codes_body(TRANSISTOR, f".include {BENCHES}/cells.inc", "cellcurrent\nlet replica = -i(v.xtop.vreplica)",
                   THRESHOLD, vddl),
        probe_replica=True))
    sweep = code_sweep(output)

    # fit
    band = sparams.BAND
    parameters = small_signal_fit(network)
    parameters.update(model_fit.bias_fit(*sweep))
    (folder / "dpa_amp.model").write_text(
        f"* dpa_amp parameters fitted at {os.environ['SIGNOFF_CORNER']} by benches/model.py\n" + spice.model_card(parameters, CARD_NAMES) + "\n")
    corner = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddl": vddl, "temp": float(os.environ["SIGNOFF_TEMP"])}
    (folder / "parameters.json").write_text(json.dumps(corner | parameters, indent=1) + "\n")
    np.savetxt(folder / "codes.csv", np.array(sweep).T, delimiter=",",
               header="code,cells_a,replica_a,vcc_a,vddl_a,iref_pin_a,threshold_a", comments="")

    # the model at the same corner
    card = spice.model_card(parameters, CARD_NAMES)
    output = run(folder, "sp_model", model_deck("model sp: dpa_amp", card,
                                                SP_BODY.format(instance="", name="model")))
    figures["model_code"] = echoed(output, "code")
    model_network = sparams.read_network(folder / "model.sdata")
    # the model's own sweep is read for its VCC current only
    output = run(folder, "codes_model", model_deck("model codes: dpa_amp", card, codes_body(
        "", "", "let cells = 0\nlet replica = 0", "let threshold = 0", vddl)))
    model_sweep = code_sweep(output)

    # figures
    cells_s21 = sparams.db_at(network, 1, 0, FREQUENCY)
    # the model has no reverse path, so its S12 is exactly zero and has no dB value
    with np.errstate(divide="ignore"):
        model_s21 = sparams.db_at(model_network, 1, 0, FREQUENCY)
        model_s21_db = model_network.s_db[:, 1, 0]
    figures["s21_6g_db"] = cells_s21
    figures["model_s21_6g_db"] = model_s21
    figures["s21_err_db"] = abs(model_s21 - cells_s21)
    figures["s21_band_err_db"] = float(np.max(np.abs(
        model_s21_db - network.s_db[:, 1, 0])[(network.f >= band[0]) & (network.f <= band[1])]))
    figures["ivcc_err_pct"] = float(100 * np.max(np.abs(model_sweep[3] / sweep[3] - 1)))

    # DAC law as the cells see it, against the reset code's current
    fixed = parameters["icq_fixed_lsb"]
    figures["lsb_pct"] = 100 / (fixed + 16)
    figures["range_low"] = fixed / (fixed + 16)
    figures["range_high"] = (fixed + 31) / (fixed + 16)
    for name, value in {**figures, **parameters}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wrdata.BadData, subprocess.TimeoutExpired, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
