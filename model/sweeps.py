"""Sweeps on the dpa_amp model with each corner's fitted parameters: OIP3, P1dB and the calibration over every code."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dpa_measure import linearity, sweep, tone, wrdata  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

FREQUENCIES_GHZ = (3, 6, 10)
SPACING = 10e6
# available power per tone for the intercept, and of the one tone for P1dB
# The weakest two-tone drive keeps the third-order products about 15 dB above the
# transient's numerical floor, near -120 dBm, and the strongest stays below the knee.
TWO_TONE_DBM = (-30.0, -25.0, -20.0)
ONE_TONE_DBM = tuple(np.arange(-20.0, 12.5, 1.0))
SLOPE_TOLERANCE = 0.3
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)
MODEL_NAMES = ("gain_db", "highpass_ghz", "pole_ghz", "pole_q", "input_ohm", "input_ff", "output_ohm", "output_ff",
               "compression_soft_ma", "compression_isat_ma", "compression_smoothness", "icq_unit_ma", "icq_fixed_lsb", "vcc_per_cell",
               "vcc_fixed_ma", "vddl_ma", "replica_ratio", "threshold_ratio")


def source_peak(dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def load(path):
    data = json.loads(Path(path).read_text())
    missing = [name for name in MODEL_NAMES + ("corner", "vdd", "vddl") if name not in data]
    if missing:
        raise BadData(f"{path} lacks {', '.join(missing)}")
    return data


def deck(parameters, body, card_changes=None):
    values = {name: parameters[name] for name in MODEL_NAMES} | (card_changes or {})
    card = ".model dpa_amp_fit dpa_amp\n" + "\n".join(f"+ {name}={values[name]:.8g}" for name in MODEL_NAMES)
    return "\n".join([
        f"dpa_amp sweep at {parameters['corner']}",
        f".param vdd={parameters['vdd']} vddl={parameters['vddl']}",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        card,
        f".include {ROOT}/benches/supplies.inc",
        "iiref 0 iref 50u",
        "rleak iref 0 1meg",
        "cleak iref 0 0.2p",
        "vclk clk_source 0 pulse(0 {vddl} 50n 0.5n 0.5n 49.5n 100n)",
        "rclk clk_source clk 50",
        "nmodel rfin rfout vcc vddl iref clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_amp_fit",
        body,
        ".end",
    ]) + "\n"


def simulate(folder, name, text, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with (folder / f"{name}.log").open("w") as stream, (folder / f"{name}.err").open("w") as errors:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                              stdout=stream, stderr=errors, timeout=1800)
    output = (folder / f"{name}.log").read_text()
    found = ERRORS.search(output) or ERRORS.search((folder / f"{name}.err").read_text())
    if done.returncode != 0 or found:
        raise BadData(f"ngspice failed in {folder / name}: {found[0].strip() if found else done.returncode}")
    return output


CODES = """vd4 d4 0 dc {vddl}
vd3 d3 0 dc 0
vd2 d2 0 dc 0
vd1 d1 0 dc 0
vd0 d0 0 dc 0"""


def oip3(parameters, folder, osdi):
    rows = []
    for ghz in FREQUENCIES_GHZ:
        low, high = ghz * 1e9 - SPACING / 2, ghz * 1e9 + SPACING / 2
        span = 2 / SPACING
        runs = "".join(
            f"alter @vrf1[sin] = [ 0 {source_peak(dbm)} {low} ]\nalter @vrf2[sin] = [ 0 {source_peak(dbm)} {high} ]\n"
            f"tran {1 / (32 * high)} {span + 5e-9} 0 {1 / (32 * high)}\nwrdata drive{k}.tdata v(rfout)\n"
            for k, dbm in enumerate(TWO_TONE_DBM))
        body = f"""{CODES}
vrf1 s1 0 sin(0 0 {low})
vrf2 s2 s1 sin(0 0 {high})
rrf s2 rfin 50
rload rfout 0 50
.control
{runs}.endc"""
        name = f"oip3_{ghz}g"
        simulate(folder, name, deck(parameters, body), osdi)
        fundamentals, thirds = [], []
        for k in range(len(TWO_TONE_DBM)):
            time, (output,) = wrdata.read(folder / f"drive{k}.tdata", 1)
            fundamental, third = linearity.intermodulation_dbm(time, output, low, high, span)
            fundamentals.append(fundamental)
            thirds.append(third)
        intercept, slope = linearity.intercept_dbm(TWO_TONE_DBM, fundamentals, thirds)
        rows.append((ghz, intercept, slope, fundamentals, thirds))
    return rows


def p1db(parameters, folder, osdi):
    rows = []
    for ghz in FREQUENCIES_GHZ:
        frequency = ghz * 1e9
        periods = 10 * ghz
        runs = "".join(f"alter @vrf[sin] = [ 0 {source_peak(dbm)} {frequency} ]\n"
                       f"tran 2p {periods / frequency + 3e-9} 0 {1 / (40 * frequency)}\n"
                       f"wrdata drive{k}.tdata v(rfout) v(rf_source)\n" for k, dbm in enumerate(ONE_TONE_DBM))
        body = f"""{CODES}
vrf rf_source 0 sin(0 0 {frequency})
rrf rf_source rfin 50
rload rfout 0 50
.control
{runs}.endc"""
        simulate(folder, f"p1db_{ghz}g", deck(parameters, body), osdi)
        inputs, outputs = [], []
        for k in range(len(ONE_TONE_DBM)):
            time, (output, source) = wrdata.read(folder / f"drive{k}.tdata", 2)
            inputs.append(tone.available_dbm(tone.amplitude(time, source, frequency, periods)))
            outputs.append(tone.power_dbm(tone.amplitude(time, output, frequency, periods)))
        gain = outputs[0] - inputs[0]
        rows.append((ghz, sweep.output_at_compression(inputs, outputs), gain))
    return rows


def expected_cycles():
    """Cycles from reset release to CAL_DONE in the calibration logic: two to synchronise
    vcc_ok, one to leave WAIT, and nine for each of the five bits."""
    return 2 + 1 + 5 * 9


def cal32(parameters, folder, osdi, cosim):
    rows = []
    fixed = parameters["icq_fixed_lsb"]
    for code in range(32):
        # The cell current per LSB (mA at 50 uA) is moved so that the comparator's threshold falls
        # halfway between this code and the next, which makes this code the search's answer.
        target_unit = parameters["threshold_ratio"] * 50e-3 / (parameters["replica_ratio"] * (fixed + code + 0.5))
        body = f"""vrst rst_source 0 pwl(0 0 1u 0 1.0005u {{vddl}})
rrst rst_source rst_n 50
rsource rfin 0 50
rload rfout 0 50
abridge_in [clk rst_n cmp vcc_ok] [logic_clk logic_rst_n logic_cmp logic_vcc_ok] to_logic
.model to_logic adc_bridge(in_low={{0.4*vddl}} in_high={{0.6*vddl}} rise_delay=0.1n fall_delay=0.1n)
alogic [logic_clk logic_rst_n logic_cmp logic_vcc_ok] [logic_done logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] calibration
.model calibration d_cosim simulation="{cosim}"
abridge_out [logic_done logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] [done_drive d4_drive d3_drive d2_drive d1_drive d0_drive] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vddl}} t_rise=0.2n t_fall=0.2n)
rdone done_drive cal_done 1k
rd4 d4_drive d4 1k
rd3 d3_drive d3 1k
rd2 d2_drive d2 1k
rd1 d1_drive d1 1k
rd0 d0_drive d0 1k
cdone cal_done 0 10f
.control
tran 1n 8u 0 1n
let half = v(vddl_source)[0] / 2
meas tran tdone when v(cal_done)=0.6*v(vddl_source)[0] rise=1
let final = 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let final_code = final[length(final) - 1]
let cycles = floor((tdone - 50n)/100n) - floor((1u - 50n)/100n)
let supply = -i(vvcc)
let icq = supply[length(supply) - 1]
echo "final_code = $&final_code"
echo "cal_cycles = $&cycles"
echo "ivcc_a = $&icq"
.endc"""
        output = simulate(folder, f"cal_{code}", deck(parameters, body, {"icq_unit_ma": target_unit}), osdi)
        found = {}
        for key in ("final_code", "cal_cycles", "ivcc_a"):
            match = re.findall(rf"^{key} = (\S+)\s*$", output, re.M)
            found[key] = float(match[-1]) if match else float("nan")
        cells = target_unit * (fixed + found["final_code"]) if math.isfinite(found["final_code"]) else math.nan
        passed = found["final_code"] == code and found["cal_cycles"] == expected_cycles()
        rows.append((code, target_unit, found["final_code"], found["cal_cycles"], cells, passed))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["oip3", "p1db", "cal32"])
    parser.add_argument("parameters", nargs="+", help="parameters.json of the model bench, one a corner")
    parser.add_argument("--osdi", default=str(ROOT / "build/model/dpa_amp.osdi"))
    parser.add_argument("--cosim", default=str(ROOT / "build/dpa_cal_cosim.so"))
    parser.add_argument("--work", default=str(ROOT / "build/model/sweeps"))
    parser.add_argument("--record", required=True)
    arguments = parser.parse_args()

    lines, failures = [], 0
    for path in arguments.parameters:
        try:
            parameters = load(path)
        except (BadData, OSError, ValueError) as error:
            lines.append(f"{path}: FAIL {error}")
            failures += 1
            continue
        corner = parameters["corner"]
        folder = Path(arguments.work) / arguments.sweep / corner
        try:
            if arguments.sweep == "oip3":
                for ghz, intercept, slope, fundamentals, thirds in oip3(parameters, folder, arguments.osdi):
                    levels = " ".join(f"{f:.2f}/{t:.2f}" for f, t in zip(fundamentals, thirds))
                    # an intercept is only read from third-order products that grow as the cube
                    cubic = abs(slope - 3) <= SLOPE_TOLERANCE
                    failures += not cubic
                    lines.append(f"{corner:10s} {ghz:3d} GHz  oip3 {intercept:7.2f} dBm  im3 slope {slope:5.2f}  "
                                 f"{'pass' if cubic else 'FAIL'}  tone/im3 dBm at "
                                 f"{', '.join(f'{d:g}' for d in TWO_TONE_DBM)} dBm in: {levels}")
            elif arguments.sweep == "p1db":
                for ghz, point, gain in p1db(parameters, folder, arguments.osdi):
                    lines.append(f"{corner:10s} {ghz:3d} GHz  op1db {point:6.2f} dBm  small-signal gain {gain:6.2f} dB")
            else:
                for code, unit, final, cycles, cells, passed in cal32(parameters, folder, arguments.osdi, arguments.cosim):
                    failures += not passed
                    lines.append(f"{corner:10s} code {code:2d}  unit {unit:.4f} mA  final {final:4.0f}  "
                                 f"done at cycle {cycles:4.0f} (expected {expected_cycles()})  cells {cells:6.3f} mA  "
                                 f"{'pass' if passed else 'FAIL'}")
        except (BadData, OSError, subprocess.TimeoutExpired) as error:
            lines.append(f"{corner:10s} FAIL {error}")
            failures += 1
    lines.append(f"{arguments.sweep}: {failures} failed")
    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
