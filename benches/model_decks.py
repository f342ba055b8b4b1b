"""Deck parts of the model benches: the transistor amplifier, the model in its place, and their common runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

from dpa_measure import model_fit, sparams, spice, wrdata
from dpa_measure.figures import echoed  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "dpa_amp.osdi"
SWEEP = "sp lin 381 1g 20g"
TOP = "xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top"
TRANSISTOR = f"{spice.EN_HIGH}\n{TOP}"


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


def run_folder():
    """The run's folder, made if need be, with its own .spiceinit."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    return folder


def spice_init(folder):
    kit = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit] + [f"osdi {OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def transistor_deck(title, body, probe_replica=False, code_sources=True):
    """The extracted amplifier with its surroundings; the body brings its own code sources when
    code_sources is false."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        top_body(probe_replica),
        f".include {BENCHES}/supplies.inc",
        f".include {BENCHES}/top.inc",
        f".include {BENCHES}/codes.inc" if code_sources else "",
        body,
        ".end",
    ]) + "\n"


def model_deck(title, card, body, options="", enable=spice.EN_HIGH):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        options,
        card,
        f".include {BENCHES}/supplies.inc",
        spice.model_surroundings(enable),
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


def small_signal_fit(network):
    """The model's ports, gain and band shape fitted to the amplifier's S-parameters."""
    input_ohm, input_ff = model_fit.port_fit(network.f, network.z[:, 0, 0], sparams.BAND)
    output_ohm, output_ff = model_fit.port_fit(network.f, network.z[:, 1, 1], sparams.BAND)
    ports = {"input_ohm": input_ohm, "input_ff": input_ff, "output_ohm": output_ohm, "output_ff": output_ff}
    return model_fit.fit_s21(network.f, network.s[:, 1, 0], ports)


def run_bench(main, name):
    """Runs a model bench's main, which returns its figures, and prints them as signoff reads
    them. A failed simulation or fit exits non-zero with its reason."""
    try:
        figures = main()
    except (BenchError, wrdata.BadData, subprocess.TimeoutExpired, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
