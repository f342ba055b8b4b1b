"""Fit of the dpa_amp model's compression and third-order term from short runs of the amplifier, and its OIP3 against them."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dpa_measure import linearity, model_fit, sparams, spice, tone, wrdata  # noqa: E402
from dpa_measure.spice import run  # noqa: E402
from model_decks import (BENCHES, SWEEP, TRANSISTOR, echoed, model_deck, run_bench, small_signal_fit,  # noqa: E402
                         spice_init, transistor_deck)

# one-tone drives at two frequencies, dBm available; the small signal is the S-parameter run's
ONE_TONE_GHZ = (6, 10)
ONE_TONE_DBM = (-2.0, 2.0)
ONE_TONE_WINDOW = 1.5e-9
# Equal tones, dBm available each, both pairs read over 5 ns. The fit's tones are 800 MHz apart
# and the check's are those of the twotone bench, 400 MHz apart. The weakest products at 10 GHz
# were not cubic at slow_cold, so no pair is placed there.
FIT_TONES, FIT_SPAN = (5.6e9, 6.4e9), 5e-9
CHECK_TONES, CHECK_SPAN = (5.8e9, 6.2e9), 5e-9
TWO_TONE_DBM = (-24.0, -14.0)
SETTLING = 1e-9
# the model's runs need a finer tolerance than the transistors' to resolve products 60 dB down
MODEL_OPTIONS = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"


def source_peak(dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return 2 * np.sqrt(100 * 1e-3 * 10 ** (dbm / 10))


def runs():
    """(file name, first tone, second tone, peak of each, record length) of every transient."""
    found = []
    for ghz in ONE_TONE_GHZ:
        for number, dbm in enumerate(ONE_TONE_DBM, 1):
            found.append((f"tone{ghz}g{number}", ghz * 1e9, ghz * 1e9, source_peak(dbm), 0.0, SETTLING + ONE_TONE_WINDOW))
    for name, (low, high), span in (("fit", FIT_TONES, FIT_SPAN), ("check", CHECK_TONES, CHECK_SPAN)):
        for number, dbm in enumerate(TWO_TONE_DBM, 1):
            peak = source_peak(dbm)
            found.append((f"{name}{number}", low, high, peak, peak, SETTLING + span))
    return found


def body(instance, prefix):
    """Trim search, S-parameters, then every drive, all in one run.

    The ports' own 50 ohm are the source and load resistances of the transients too. The second
    tone is a source in series with the input port, and is silent in the S-parameter run.
    """
    lines = ["vp1 rf_low 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 6g)", "vrf2 rfin rf_low dc 0 sin(0 0 6g)",
             "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50", instance, f".include {BENCHES}/trim.inc", ".control",
             SWEEP, f"wrdata {prefix}.sdata S_1_1 S_2_1 S_1_2 S_2_2", "save v(rfout)"]
    for name, low, high, first, second, length in runs():
        lines += [f"alter @vp1[sin] = [ 0 {first:.8g} {low:.8g} ]", f"alter @vrf2[sin] = [ 0 {second:.8g} {high:.8g} ]",
                  f"tran 3p {length:.8g} 0 3p", f"wrdata {prefix}_{name}.tdata v(rfout)"]
    return "\n".join(lines + [".endc"])


def read_runs(folder, prefix):
    """S-parameters, one-tone sweeps as (frequency, inputs, outputs) with the small signal as their
    weakest drive, and two-tone drives as (inputs, fundamentals, thirds)."""
    network = sparams.read_network(folder / f"{prefix}.sdata")
    one_tone = []
    for ghz in ONE_TONE_GHZ:
        # A drive 30 dB under the weakest, at the S-parameter gain. The model has no reverse
        # path, so its S12 has no dB value, and the warning would land in the log as a figure.
        with np.errstate(divide="ignore"):
            gain = sparams.db_at(network, 1, 0, ghz * 1e9)
        inputs, outputs = [ONE_TONE_DBM[0] - 30], [ONE_TONE_DBM[0] - 30 + gain]
        for number, dbm in enumerate(ONE_TONE_DBM, 1):
            time, (output,) = wrdata.read(folder / f"{prefix}_tone{ghz}g{number}.tdata", 1)
            periods = round(ONE_TONE_WINDOW * ghz * 1e9)
            inputs.append(dbm)
            outputs.append(tone.power_dbm(tone.amplitude(time, output, ghz * 1e9, periods)))
        one_tone.append((ghz * 1e9, np.array(inputs), np.array(outputs)))
    two_tone = {}
    for name, (low, high), span in (("fit", FIT_TONES, FIT_SPAN), ("check", CHECK_TONES, CHECK_SPAN)):
        levels = []
        for number in range(1, len(TWO_TONE_DBM) + 1):
            time, (output,) = wrdata.read(folder / f"{prefix}_{name}{number}.tdata", 1)
            levels.append(linearity.intermodulation_dbm(time, output, low, high, span))
        fundamentals, thirds = (np.array(column) for column in zip(*levels))
        two_tone[name] = (np.array(TWO_TONE_DBM), fundamentals, thirds)
    return network, one_tone, two_tone


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    figures = {}

    # transistor run
    output = run(folder, "tones_cells", transistor_deck("model_linearity: calibrated amplifier, extracted core",
                                                        body(TRANSISTOR, "cells")))
    figures["code"] = echoed(output, "code")
    network, cells_one, cells_two = read_runs(folder, "cells")

    # fit: the small-signal part, then the compression from the one-tone drives and the fit's tones
    parameters = small_signal_fit(network)

    def load_ohm(frequency):
        omega = 2 * np.pi * frequency
        return abs(1 / (1 / parameters["output_ohm"] + 1j * omega * parameters["output_ff"] * 1e-15 + 1 / model_fit.Z0))

    _, fit_fundamentals, fit_thirds = cells_two["fit"]
    parameters.update(model_fit.fit_linearity(cells_one, (np.mean(FIT_TONES), fit_fundamentals, fit_thirds), load_ohm))
    fitted = {name: parameters[name] for name in spice.MODEL_NAMES if name.startswith("compression_")}
    corner = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddl": float(os.environ["SIGNOFF_VDDL"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    (folder / "parameters.json").write_text(json.dumps(corner | fitted, indent=1) + "\n")

    # The model at the same corner. Its card leaves the bias at the model's defaults, because
    # the code moves no RF parameter of the model.
    card_names = tuple(name for name in spice.MODEL_NAMES if name in parameters)
    card = spice.model_card(parameters, card_names)
    (folder / "dpa_amp.model").write_text(
        f"* dpa_amp parameters fitted at {corner['corner']} by benches/model_linearity.py\n" + card + "\n")
    run(folder, "tones_model", model_deck("model_linearity: dpa_amp", card, body("", "model"), MODEL_OPTIONS))
    _, model_one, model_two = read_runs(folder, "model")

    # figures: OIP3 where the fit looked and where it did not, and the gain drop at each drive
    for name in ("fit", "check"):
        prefix = "" if name == "check" else "fit_"
        for source, found in (("", cells_two[name]), ("model_", model_two[name])):
            intercept, slope = linearity.intercept_dbm(*found)
            figures[f"{source}{prefix}oip3_dbm"] = intercept
            figures[f"{source}{prefix}im3_slope"] = slope
    figures["oip3_err_db"] = abs(figures["model_oip3_dbm"] - figures["oip3_dbm"])
    figures["oip3_fit_err_db"] = abs(figures["model_fit_oip3_dbm"] - figures["fit_oip3_dbm"])
    for (frequency, cells_in, cells_out), (_, model_in, model_out) in zip(cells_one, model_one):
        ghz = round(frequency / 1e9)
        for source, gain in (("", cells_out - cells_in), ("model_", model_out - model_in)):
            for number, drop in enumerate(gain[0] - gain[1:], 1):
                figures[f"{source}drop{number}_{ghz}g_db"] = drop
    return {**figures, **fitted}


if __name__ == "__main__":
    run_bench(main, "model_linearity")
