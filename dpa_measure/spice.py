"""ngspice runs of the project's own scripts, and the deck lines around the dpa_amp model."""

import os
import re
import subprocess
from pathlib import Path

from .wrdata import BadData

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                    r"^Too (few|many) parameters for subcircuit|measure .* failed", re.M)

# the model's power-down parameters, fitted by the model_modes bench
MODES_NAMES = ("wake_tau_ns", "sleep_tau_ns", "off_vcc_ua", "off_vddl_ua", "iref_off_v", "input_off_ohm", "input_off_ff",
               "output_off_ohm", "output_off_ff", "feedthrough_ff")

# the model's parameters, in the order of its card
MODEL_NAMES = ("gain_db", "highpass_ghz", "pole_ghz", "pole_q", "input_ohm", "input_ff", "output_ohm", "output_ff",
               "compression_soft_ma", "compression_isat_ma", "compression_smoothness", "compression_pole_ghz", "icq_unit_ma", "icq_fixed_lsb",
               "vcc_per_cell", "vcc_fixed_ma", "vddl_ma", "replica_ratio", "threshold_ratio") + MODES_NAMES

EN_HIGH = "ven en 0 {vddl}"


def model_surroundings(enable=EN_HIGH):
    """IREF with its source's own leakage, the clock through 50 ohm, the EN source given, and the
    model in dpa_top's place."""
    return "\n".join(["iiref 0 iref 50u", "rleak iref 0 1meg", "cleak iref 0 0.2p",
                      "vclk clk_source 0 pulse(0 {vddl} 50n 0.5n 0.5n 49.5n 100n)", "rclk clk_source clk 50", enable,
                      "nmodel rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_amp_fit"])


MODEL_SURROUNDINGS = model_surroundings()


def model_card(parameters, names=MODEL_NAMES):
    """The model's card with these parameters; a name left out of names keeps the model's default."""
    return ".model dpa_amp_fit dpa_amp\n" + "\n".join(f"+ {name}={parameters[name]:.8g}" for name in names)


def run(folder, name, text, timeout=1800):
    """Runs the deck text as folder/name.sp with the folder's own .spiceinit, and returns its output.

    stderr goes to its own file, because ngspice's notes there can land inside a printed row.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with log.open("w") as stream, messages.open("w") as errors:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=env, stdout=stream,
                              stderr=errors, timeout=timeout)
    output = log.read_text()
    found = ERRORS.search(output) or ERRORS.search(messages.read_text())
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BadData(f"ngspice failed in {name}: {reason}; see {log}")
    return output
