"""Fit of the dpa_amp Verilog-A model's gain, band shape and ports from the amplifier's S-parameters, and its S21 against them."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dpa_measure import sparams, spice  # noqa: E402
from dpa_measure.spice import run  # noqa: E402
from model_decks import (SP_BODY, TRANSISTOR, echoed, model_deck, run_bench, run_folder, small_signal_fit,  # noqa: E402
                         transistor_deck)

FREQUENCY = 6e9
# The bias and compression parameters are the model_codes and model_linearity benches', so this
# bench's card leaves them at the model's defaults, which its small-signal run does not see.
CARD_NAMES = ("gain_db", "highpass_ghz", "pole_ghz", "pole_q", "input_ohm", "input_ff", "output_ohm", "output_ff")


def main():
    folder = run_folder()
    figures = {}

    # transistor run
    output = run(folder, "sp_cells", transistor_deck("model sp: calibrated amplifier, extracted core",
                                                     SP_BODY.format(instance=TRANSISTOR, name="cells")))
    figures["code"] = echoed(output, "code")
    network = sparams.read_network(folder / "cells.sdata")

    # fit
    parameters = small_signal_fit(network)
    card = spice.model_card(parameters, CARD_NAMES)
    (folder / "dpa_amp.model").write_text(
        f"* dpa_amp parameters fitted at {os.environ['SIGNOFF_CORNER']} by benches/model.py\n" + card + "\n")
    corner = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddl": float(os.environ["SIGNOFF_VDDL"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    (folder / "parameters.json").write_text(json.dumps(corner | parameters, indent=1) + "\n")

    # the model at the same corner
    run(folder, "sp_model", model_deck("model sp: dpa_amp", card, SP_BODY.format(instance="", name="model")))
    model_network = sparams.read_network(folder / "model.sdata")

    # figures
    band = sparams.BAND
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
    return {**figures, **parameters}


if __name__ == "__main__":
    run_bench(main, "model")
