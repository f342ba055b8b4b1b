"""Sweeps on the dpa_amp model with each corner's fitted parameters: OIP3, P1dB and the calibration over every code."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dpa_measure import compression, linearity, logic, spice, wave, wrdata  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

FREQUENCIES_GHZ = (3, 6, 10)
SPACING = 10e6
# available power per tone for the intercept, and of the one tone for P1dB
# The weakest two-tone drive keeps the third-order products about 15 dB above the
# transient's numerical floor, near -120 dBm, and the strongest stays below the knee.
TWO_TONE_DBM = (-30.0, -25.0, -20.0)
ONE_TONE_DBM = tuple(np.arange(-20.0, 12.5, 1.0))
SLOPE_TOLERANCE = 0.3


def source_peak(dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def load(path):
    """A corner's parameters: the model bench's, with the bias of the model_codes bench's
    bias.json, the compression of the model_linearity bench's linearity.json and the power-down
    of the model_modes bench's modes.json beside them."""
    path = Path(path)
    data = json.loads(path.read_text())
    for name in ("bias.json", "linearity.json", "modes.json"):
        part = json.loads((path.parent / name).read_text())
        if part.get("corner") != data.get("corner"):
            raise BadData(f"{path.parent / name} is of another corner")
        data |= {key: value for key, value in part.items() if key in spice.MODEL_NAMES}
    missing = [name for name in spice.MODEL_NAMES + ("corner", "vdd", "vddl") if name not in data]
    if missing:
        raise BadData(f"{path} lacks {', '.join(missing)}")
    return data


def deck(parameters, body, card_changes=None, code_sources=True):
    """The model at a corner with its card, supplies and surroundings; the code sources hold the
    reset code unless the logic drives the code."""
    return "\n".join([
        f"dpa_amp sweep at {parameters['corner']}",
        f".param vdd={parameters['vdd']} vddl={parameters['vddl']}",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        spice.model_card(parameters | (card_changes or {})),
        f".include {ROOT}/benches/supplies.inc",
        spice.MODEL_SURROUNDINGS,
        f".include {ROOT}/benches/codes.inc" if code_sources else "",
        body,
        ".end",
    ]) + "\n"


def simulate(folder, name, text, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n")
    return spice.run(folder, name, text)


def oip3(parameters, folder, osdi):
    rows = []
    for ghz in FREQUENCIES_GHZ:
        low, high = ghz * 1e9 - SPACING / 2, ghz * 1e9 + SPACING / 2
        span = 2 / SPACING
        step = linearity.step_for(2 * high - low)
        runs = "".join(
            f"alter @vrf1[sin] = [ 0 {source_peak(dbm)} {low} ]\nalter @vrf2[sin] = [ 0 {source_peak(dbm)} {high} ]\n"
            f"tran {step:.10g} {span + 5e-9} 0 {step:.10g}\nwrdata drive{k}.tdata v(rfout)\n"
            for k, dbm in enumerate(TWO_TONE_DBM))
        body = f"""vrf1 s1 0 sin(0 0 {low})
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
            linearity.held_step(time, span, 2 * high - low)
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
        step = linearity.step_for(frequency, linearity.TONE_POINTS)
        runs = "".join(f"alter @vrf[sin] = [ 0 {source_peak(dbm)} {frequency} ]\n"
                       f"tran {step:.10g} {periods / frequency + 3e-9} 0 {step:.10g}\n"
                       f"wrdata drive{k}.tdata v(rfout) v(rf_source)\n" for k, dbm in enumerate(ONE_TONE_DBM))
        body = f"""vrf rf_source 0 sin(0 0 {frequency})
rrf rf_source rfin 50
rload rfout 0 50
.control
{runs}.endc"""
        simulate(folder, f"p1db_{ghz}g", deck(parameters, body), osdi)
        levels = []
        for k in range(len(ONE_TONE_DBM)):
            time, waves = wrdata.read(folder / f"drive{k}.tdata", 2)
            levels.append(compression.drive_levels(time, *waves, frequency, periods))
        inputs, outputs = zip(*levels)
        gain = outputs[0] - inputs[0]
        rows.append((ghz, compression.output_at_compression(inputs, outputs), gain))
    return rows


def expected_cycles():
    """Cycles from reset release to CAL_DONE in the calibration logic: two to synchronise
    vcc_ok and EN, one to leave WAIT, and nine for each of the five bits."""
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
vcalreq cal_req 0 0
abridge_in [clk rst_n cmp vcc_ok en cal_req] [logic_clk logic_rst_n logic_cmp logic_vcc_ok logic_en logic_cal_req] to_logic
.model to_logic adc_bridge(in_low={{0.4*vddl}} in_high={{0.6*vddl}} rise_delay=0.1n fall_delay=0.1n)
alogic [logic_clk logic_rst_n logic_cmp logic_vcc_ok logic_en logic_cal_req] [logic_done logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] calibration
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
wrdata calibration.tdata v(clk) v(rst_n) v(cal_done) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc"""
        simulate(folder, f"cal_{code}", deck(parameters, body, {"icq_unit_ma": target_unit}, code_sources=False), osdi)
        time, (clock, reset_n, done, *bits) = wrdata.read(folder / "calibration.tdata", 8)
        level = parameters["vddl"] / 2
        try:
            cycles = logic.cycles_to_done(time, clock, reset_n, done, level)
            final = wave.code_at(time, bits, time[-1], level)
        except BadData:
            cycles = final = math.nan
        cells = target_unit * (fixed + final)
        passed = final == code and cycles == expected_cycles()
        rows.append((code, target_unit, final, cycles, cells, passed))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["oip3", "p1db", "cal32"])
    parser.add_argument("parameters", nargs="+", help="parameters.json of the model bench, one a corner, "
                        "with bias.json and linearity.json of the other model benches beside it")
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
