"""Fit of the dpa_amp model's compression and third-order term from short runs of the amplifier, and its OIP3 against them across the band."""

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
from model_decks import (BENCHES, SWEEP, TRANSISTOR, echoed, model_deck, run_bench, run_folder,  # noqa: E402
                         small_signal_fit, transistor_deck)

# One tone, dBm available, read over its last 1.5 ns; the small signal is the S-parameter run's.
# A second tone at 6 GHz moved the model's OIP3 at the check's pairs by 0.01 dB in a trial fit
# on the tt runs, and its strong drive costs half a minute, so it was left out.
ONE_TONE_GHZ = (10,)
ONE_TONE_DBM = 2.0
ONE_TONE_WINDOW = 1.5e-9
# Equal tones 400 MHz apart at -19 dBm available each, read over 5 ns after 1 ns. The fit's pairs
# lie at both ends of the band and the check's near 4, 6 and 9 GHz, with the same spacing,
# because the cells' intercept at 6 GHz fell 0.9 dB with the tones 800 MHz apart. The intercept
# of a pair is read from this one drive, for the model as for the cells. Fitted at -14 dBm,
# the model's products grew with slopes up to 3.7 at -30 to -20 dBm, so the fit stays at the
# middle drive of the twotone bench, although its products move a few tenths of a dB with the
# step there.
FIT_PAIRS = ((3.0e9, 3.4e9), (9.8e9, 10.2e9))
CHECK_PAIRS = ((3.8e9, 4.2e9), (5.8e9, 6.2e9), (8.8e9, 9.2e9))
TWO_TONE_DBM = -19.0
SPAN = 5e-9
SETTLING = 1e-9
# the model's runs need a finer tolerance than the transistors' to resolve products 60 dB down
MODEL_OPTIONS = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"


def step_divider():
    """1, or 2 for a run at half the step (signoff sim --at step_divider=2)."""
    return float(os.environ.get("SIGNOFF_STEP_DIVIDER", 1))


def source_peak(dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return 2 * np.sqrt(100 * 1e-3 * 10 ** (dbm / 10))


def pair_name(kind, low, high):
    return f"{kind}{round((low + high) / 2e8)}"


def runs():
    """(file name, first tone, second tone, peak of each, record length, step) of every transient.

    The step is taken from the highest frequency read, the tone or 2f2 - f1.
    """
    found = []
    for ghz in ONE_TONE_GHZ:
        step = linearity.step_for(ghz * 1e9, linearity.TONE_POINTS) / step_divider()
        found.append((f"tone{ghz}g", ghz * 1e9, ghz * 1e9, source_peak(ONE_TONE_DBM), 0.0, SETTLING + ONE_TONE_WINDOW, step))
    for kind, pairs in (("fit", FIT_PAIRS), ("check", CHECK_PAIRS)):
        for low, high in pairs:
            step = linearity.step_for(2 * high - low) / step_divider()
            peak = source_peak(TWO_TONE_DBM)
            found.append((pair_name(kind, low, high), low, high, peak, peak, SETTLING + SPAN, step))
    return found


def body(instance, prefix):
    """Trim search, S-parameters, then every drive, all in one run.

    The ports' own 50 ohm are the source and load resistances of the transients too. The second
    tone is a source in series with the input port, and is silent in the S-parameter run.
    """
    lines = ["vp1 rf_low 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 6g)", "vrf2 rfin rf_low dc 0 sin(0 0 6g)",
             "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50", instance, f".include {BENCHES}/trim.inc", ".control",
             SWEEP, f"wrdata {prefix}.sdata S_1_1 S_2_1 S_1_2 S_2_2", "save v(rfout)"]
    for name, low, high, first, second, length, step in runs():
        lines += [f"alter @vp1[sin] = [ 0 {first:.8g} {low:.8g} ]", f"alter @vrf2[sin] = [ 0 {second:.8g} {high:.8g} ]",
                  f"tran {step:.10g} {length:.8g} 0 {step:.10g}", f"wrdata {prefix}_{name}.tdata v(rfout)"]
    return "\n".join(lines + [".endc"])


def read_pairs(folder, prefix, kind, pairs, even):
    """{(low, high): (fundamental, third)} of each pair in dBm per tone, with the largest step read."""
    found, largest = {}, 0.0
    for low, high in pairs:
        time, (output,) = wrdata.read(folder / f"{prefix}_{pair_name(kind, low, high)}.tdata", 1)
        largest = max(largest, linearity.held_step(time, SPAN, 2 * high - low, even=even))
        found[low, high] = linearity.intermodulation_dbm(time, output, low, high, SPAN)
    return found, largest


def read_runs(folder, prefix, even):
    """S-parameters, one-tone sweeps as (frequency, inputs, outputs) with the small signal as their
    weakest drive, two-tone drives of the fit's and the check's pairs, and the largest step read.

    With even, the two-tone records must have been stepped at their cap. The model's runs are
    not held to that, because their finer tolerance shortens the steps on its own.
    """
    network = sparams.read_network(folder / f"{prefix}.sdata")
    one_tone, largest = [], 0.0
    for ghz in ONE_TONE_GHZ:
        # A drive 30 dB under the one run, at the S-parameter gain. The model has no reverse
        # path, so its S12 has no dB value, and the warning would land in the log as a figure.
        with np.errstate(divide="ignore"):
            gain = sparams.db_at(network, 1, 0, ghz * 1e9)
        time, (output,) = wrdata.read(folder / f"{prefix}_tone{ghz}g.tdata", 1)
        largest = max(largest, linearity.held_step(time, ONE_TONE_WINDOW, ghz * 1e9, linearity.TONE_POINTS))
        periods = round(ONE_TONE_WINDOW * ghz * 1e9)
        outputs = [ONE_TONE_DBM - 30 + gain, tone.power_dbm(tone.amplitude(time, output, ghz * 1e9, periods))]
        one_tone.append((ghz * 1e9, np.array([ONE_TONE_DBM - 30, ONE_TONE_DBM]), np.array(outputs)))
    fit, fit_step = read_pairs(folder, prefix, "fit", FIT_PAIRS, even)
    check, check_step = read_pairs(folder, prefix, "check", CHECK_PAIRS, even)
    return network, one_tone, fit, check, max(largest, fit_step, check_step)


def main():
    folder = run_folder()
    figures = {}

    # transistor run
    output = run(folder, "tones_cells", transistor_deck("model_linearity: calibrated amplifier, extracted core",
                                                        body(TRANSISTOR, "cells")))
    figures["code"] = echoed(output, "code")
    network, cells_one, cells_fit, cells_check, figures["step_ps"] = read_runs(folder, "cells", True)
    figures["step_ps"] *= 1e12

    # fit: the small-signal part, then the compression from the one-tone drives and the fit's pairs
    parameters = small_signal_fit(network)

    def load_ohm(frequency):
        omega = 2 * np.pi * frequency
        return abs(1 / (1 / parameters["output_ohm"] + 1j * omega * parameters["output_ff"] * 1e-15 + 1 / model_fit.Z0))

    pairs = [((low + high) / 2, fundamental, third) for (low, high), (fundamental, third) in cells_fit.items()]
    parameters.update(model_fit.fit_linearity(cells_one, pairs, load_ohm))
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
    _, model_one, model_fit_pairs, model_check, _ = read_runs(folder, "model", False)

    # figures: OIP3 at the fit's pairs and at the check's, which the fit did not see
    errors = []
    for kind, cells, model in (("fit_", cells_fit, model_fit_pairs), ("", cells_check, model_check)):
        for (low, high), found in cells.items():
            ghz = f"{round((low + high) / 2e8) / 10:g}".replace(".", "p")
            intercepts = {}
            for source, levels in (("", found), ("model_", model[low, high])):
                intercepts[source] = linearity.intercept_at_drive(*levels)
                figures[f"{source}{kind}oip3_{ghz}g_dbm"] = intercepts[source]
                figures[f"{source}{kind}im3_{ghz}g_dbc"] = levels[1] - levels[0]
            figures[f"{kind}oip3_err_{ghz}g_db"] = intercepts["model_"] - intercepts[""]
            if not kind:
                errors.append(abs(intercepts["model_"] - intercepts[""]))
    figures["oip3_err_db"] = max(errors)

    # gain drop at the one-tone drive
    for (frequency, cells_in, cells_out), (_, model_in, model_out) in zip(cells_one, model_one):
        ghz = round(frequency / 1e9)
        for source, gain in (("", cells_out - cells_in), ("model_", model_out - model_in)):
            figures[f"{source}drop_{ghz}g_db"] = gain[0] - gain[1]
    return {**figures, **fitted}


if __name__ == "__main__":
    run_bench(main, "model_linearity")
