"""Fit of the dpa_amp model's bias from a sweep of the DAC code on the amplifier, and its supply current against it."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dpa_measure import model_fit, spice  # noqa: E402
from dpa_measure.spice import run  # noqa: E402
from model_decks import BENCHES, TRANSISTOR, BenchError, model_deck, run_bench, run_folder, transistor_deck  # noqa: E402

BIAS_NAMES = ("icq_unit_ma", "icq_fixed_lsb", "vcc_per_cell", "vcc_fixed_ma", "vddl_ma", "replica_ratio",
              "threshold_ratio")

# The comparator flips when the drop across its target resistor equals the replica's own drop,
# so the replica current at the flip is read from the two drops without a latch decision.
THRESHOLD = "let threshold = replica * (v(vcc) - v(xtop.tgt)) / (v(vcc) - v(xtop.rep))"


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


# The transistors step through the codes in one transient from the operating point at code 16,
# because operating points at other codes failed at slow_cold (see the design notes). A code
# whose bits all change (15 to 16) rings for about 0.5 us, so each code gets 0.5 us for every
# bit that changes.
FIRST_WINDOW = 1e-6
WINDOW_PER_BIT = 0.5e-6
READ = 0.1e-6
START = 0.05e-6
SAVED = ("save v(vcc) v(xtop.tgt) v(xtop.rep) v(iref) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch "
         "vvcc#branch vvddl#branch v.xtop.vreplica#branch")


def code_windows():
    """Start and end of each code's window in the transient."""
    starts = [START, START + FIRST_WINDOW]
    for code in range(2, 32):
        starts.append(starts[-1] + WINDOW_PER_BIT * bin(code - 1 ^ code - 2).count("1"))
    ends = starts[1:] + [starts[-1] + WINDOW_PER_BIT * bin(31 ^ 30).count("1")]
    return list(zip(starts, ends))


def code_step_sources(vddl):
    """PWL code sources: code 16 at the operating point, then each code in turn."""
    lines = []
    for bit in range(4, -1, -1):
        level = vddl * (16 >> bit & 1)
        points = [f"0 {level}"]
        for code, (start, _) in enumerate(code_windows()):
            new = vddl * (code >> bit & 1)
            if new != level:
                points += [f"{start:.6g} {level}", f"{start + 1e-9:.6g} {new}"]
                level = new
        lines.append(f"vd{bit} d{bit} 0 pwl({' '.join(points)})")
    return lines


def codes_transient_body(instance, extra, cells, threshold, vddl):
    """Steps the transistors through the 32 codes and prints the currents at the end of each window."""
    lines = ["rsource rfin 0 50", "rload rfout 0 50", *code_step_sources(vddl), instance, extra, ".control",
             "alter @vclk[pulse] = [ 0 0 50n 0.5n 0.5n 49.5n 100n ]", SAVED,
             f"tran 1n {code_windows()[-1][1]:.6g} 0 5n", cells, "let ivcc = -i(vvcc)", "let ivddl = -i(vvddl)",
             "let viref = v(iref)", threshold]
    names = ("cells", "replica", "ivcc", "ivddl", "viref", "threshold")
    for code, (_, end) in enumerate(code_windows()):
        for name in names:
            lines.append(f"meas tran point_{name} avg {name} from={end - READ:.6g} to={end:.6g}")
        lines.append(f'echo "codepoint {code} ' + " ".join(f"$&point_{name}" for name in names) + '"')
    return "\n".join(lines + [".endc"])


def code_sweep(output):
    codes, cells, replica, vcc_current, vddl_current, viref, threshold = code_points(output, 7)
    iref_pin = 50e-6 - viref / 1e6
    return codes, cells, replica, vcc_current, vddl_current, iref_pin, threshold


def main():
    folder = run_folder()
    vddl = float(os.environ["SIGNOFF_VDDL"])
    figures = {}

    # transistor run
    output = run(folder, "codes_cells", transistor_deck(
        "model_codes: cell current against code, extracted core",
        codes_transient_body(TRANSISTOR, f".include {BENCHES}/cells.inc",
                             "cellcurrent\nlet replica = -i(v.xtop.vreplica)", THRESHOLD, vddl),
        probe_replica=True, code_sources=False))
    sweep = code_sweep(output)

    # fit
    parameters = model_fit.bias_fit(*sweep)
    corner = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddl": vddl, "temp": float(os.environ["SIGNOFF_TEMP"])}
    (folder / "parameters.json").write_text(json.dumps(corner | parameters, indent=1) + "\n")
    np.savetxt(folder / "codes.csv", np.array(sweep).T, delimiter=",",
               header="code,cells_a,replica_a,vcc_a,vddl_a,iref_pin_a,threshold_a", comments="")

    # The model at the same corner, read for its VCC current only. Its card leaves the gain and
    # compression at the model's defaults, because no RF drive is applied.
    card = spice.model_card(parameters, BIAS_NAMES)
    output = run(folder, "codes_model", model_deck("model_codes: dpa_amp", card, codes_body(
        "", "", "let cells = 0\nlet replica = 0", "let threshold = 0", vddl)))
    model_sweep = code_sweep(output)
    figures["ivcc_err_pct"] = float(100 * np.max(np.abs(model_sweep[3] / sweep[3] - 1)))

    # DAC law as the cells see it, against the reset code's current
    fixed = parameters["icq_fixed_lsb"]
    figures["lsb_pct"] = 100 / (fixed + 16)
    figures["range_low"] = fixed / (fixed + 16)
    figures["range_high"] = (fixed + 31) / (fixed + 16)
    return {**figures, **parameters}


if __name__ == "__main__":
    run_bench(main, "model_codes")
