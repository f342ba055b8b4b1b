"""Fit of the dpa_amp Verilog-A model from short runs of the amplifier, and its S21 against them."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dpa_measure import compression, model_fit, sparams, spice, wrdata  # noqa: E402
from dpa_measure.spice import run  # noqa: E402

BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "dpa_amp.osdi"
FREQUENCY = 6e9
PERIODS = 10
TARGET_DBM = 8.0
# -15, -2 and +2 dBm available, as in the compression bench
DRIVES = (0.1125, 0.5034, 0.7962)
SWEEP = "sp lin 381 1g 20g"



class BenchError(RuntimeError):
    pass


def top_body(probe_replica=False):
    """dpa_top's own subcircuit, without the includes of its cells' copies."""
    text = (ROOT / "spice" / "dpa_top.sp").read_text()
    found = re.search(r"^\.subckt dpa_top .*?^\.ends dpa_top\s*$", text, re.S | re.M)
    if not found:
        raise BenchError("spice/dpa_top.sp holds no dpa_top subcircuit")
    body = found[0]
    if probe_replica:
        # the replica current is read by a zero-volt source between the core and the comparator
        body, count = re.subn(r"^(xcore .*?) rep mref ", r"\1 rep_core mref ", body, flags=re.M)
        if count != 1:
            raise BenchError("the core's replica node is not where the bench expects it")
        body = body.replace(".ends dpa_top", "vreplica rep_core rep 0\n.ends dpa_top")
    return body


def echoed(output, key):
    values = re.findall(rf"^{key} = (\S+)\s*$", output, re.M)
    if not values:
        raise BenchError(f"no '{key} = ' line in the log")
    return float(values[-1])


def code_points(output, width):
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("codepoint ")]
    if len(rows) != 32 or any(len(row) != width for row in rows):
        raise BenchError("the code sweep did not give 32 rows")
    return np.array(rows, float).T


def spice_init(folder):
    kit = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit] + [f"osdi {OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# deck parts

def transistor_deck(title, body, probe_replica=False):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        top_body(probe_replica),
        f".include {BENCHES}/supplies.inc",
        f".include {BENCHES}/top.inc",
        f".include {BENCHES}/codes.inc",
        body,
        ".end",
    ]) + "\n"


def model_deck(title, card, body):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        card,
        f".include {BENCHES}/supplies.inc",
        spice.MODEL_SURROUNDINGS,
        f".include {BENCHES}/codes.inc",
        body,
        ".end",
    ]) + "\n"


SP_BODY = f"""vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
{{instance}}
.include {BENCHES}/trim.inc
.control
{SWEEP}
wrdata {{name}}.sdata S_1_1 S_2_1 S_1_2 S_2_2
.endc"""

COMPRESSION_BODY = """vrf rf_source 0 sin(0 0 6g)
rrf rf_source rfin 50
rload rfout 0 50
{instance}
.control
save v(rfout) v(rf_source) v(cmp) v(vddl_source)
.endc
""" + f".include {BENCHES}/trim.inc\n.control\n" + "".join(
    f"alter @vrf[sin] = [ 0 {amplitude} 6g ]\ntran 3p 3n 0 3p\nwrdata {{name}}{number}.tdata v(rfout) v(rf_source)\n"
    for number, amplitude in enumerate(DRIVES, 1)) + ".endc"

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

TRANSISTOR = "xtop rfin rfout vcc vddl iref clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top"


# measurements

def tone_levels(folder, name):
    levels = []
    for number in range(1, len(DRIVES) + 1):
        time, waves = wrdata.read(folder / f"{name}{number}.tdata", 2)
        levels.append(compression.drive_levels(time, *waves, FREQUENCY, PERIODS))
    inputs, outputs = zip(*levels)
    return np.array(inputs), np.array(outputs)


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

    # transistor runs: S-parameters, compression and the code sweep
    output = run(folder, "sp_cells", transistor_deck("model sp: calibrated amplifier, extracted core",
                                                     SP_BODY.format(instance=TRANSISTOR, name="cells")))
    figures["code"] = echoed(output, "code")
    network = sparams.read_network(folder / "cells.sdata")

    run(folder, "compression_cells", transistor_deck("model compression: 6 GHz drives, extracted core",
                                                     COMPRESSION_BODY.format(instance=TRANSISTOR, name="cells")))
    cells_in, cells_out = tone_levels(folder, "cells")

    output = run(folder, "codes_cells", transistor_deck(
        "model codes: cell current against code, extracted core",
        codes_body(TRANSISTOR, f".include {BENCHES}/cells.inc", "cellcurrent\nlet replica = -i(v.xtop.vreplica)",
                   THRESHOLD, vddl),
        probe_replica=True))
    sweep = code_sweep(output)

    # fit
    band = sparams.BAND
    input_ohm, input_ff = model_fit.port_fit(network.f, network.z[:, 0, 0], band)
    output_ohm, output_ff = model_fit.port_fit(network.f, network.z[:, 1, 1], band)
    ports = {"input_ohm": input_ohm, "input_ff": input_ff, "output_ohm": output_ohm, "output_ff": output_ff}
    parameters = model_fit.fit_s21(network.f, network.s[:, 1, 0], ports)
    omega = 2 * np.pi * FREQUENCY
    load = abs(1 / (1 / output_ohm + 1j * omega * output_ff * 1e-15 + 1 / model_fit.Z0))
    parameters.update(model_fit.fit_compression(cells_in, cells_out, load))
    parameters.update(model_fit.bias_fit(*sweep))
    (folder / "dpa_amp.model").write_text(
        f"* dpa_amp parameters fitted at {os.environ['SIGNOFF_CORNER']} by benches/model.py\n" + spice.model_card(parameters) + "\n")
    corner = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddl": vddl, "temp": float(os.environ["SIGNOFF_TEMP"])}
    (folder / "parameters.json").write_text(json.dumps(corner | parameters, indent=1) + "\n")
    np.savetxt(folder / "codes.csv", np.array(sweep).T, delimiter=",",
               header="code,cells_a,replica_a,vcc_a,vddl_a,iref_pin_a,threshold_a", comments="")

    # the model at the same corner
    card = spice.model_card(parameters)
    output = run(folder, "sp_model", model_deck("model sp: dpa_amp", card,
                                                SP_BODY.format(instance="", name="model")))
    figures["model_code"] = echoed(output, "code")
    model_network = sparams.read_network(folder / "model.sdata")
    run(folder, "compression_model", model_deck("model compression: dpa_amp", card,
                                                COMPRESSION_BODY.format(instance="", name="model")))
    model_in, model_out = tone_levels(folder, "model")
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
    figures["comp_db"] = compression.compression_at(TARGET_DBM, cells_in, cells_out)
    figures["model_comp_db"] = compression.compression_at(TARGET_DBM, model_in, model_out)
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
