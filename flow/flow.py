#!/usr/bin/env python3
"""dpa_cal through ORFS on ihp-sg13g2: slack at the slow and fast corners, and violations."""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dpa_measure import figures  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORES = 2

# Wall-clock limits only catch a hung tool. The flow takes about 1.5 minutes and the DRC 2.
FLOW_LIMIT_S = 40 * 60
TIMING_LIMIT_S = 10 * 60
DRC_LIMIT_S = 30 * 60

SLACKS = ["setup_slack_ns", "hold_slack_ns"]

# Liberty corner and RC scale of each timing run
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(Exception):
    pass


# report parsing

def slack_figures(path):
    """Setup and hold slack that the timing script wrote, each once and from timed paths."""
    try:
        values = figures.read(path, SLACKS)
    except BadData as error:
        raise FlowError(str(error))
    untimed = [name for name, value in values.items() if abs(value) > 1e6]
    if untimed:
        raise FlowError(f"{', '.join(untimed)} in {path}: no path was timed")
    return values


def route_violations(report, log):
    """Markers in the detailed router's final DRC report, checked against its log."""
    markers = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    if int(counts[-1]) != markers:
        raise FlowError(f"the route log ends with {counts[-1]} violations, its report lists {markers}")
    return markers


def drc_markers(lyrdb):
    """Items of a KLayout results database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC results do not parse: {error}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError("DRC results are not a KLayout report database")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC results have no items section")
    return len(items.findall("item"))


# runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the PATH")
    return path


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_logged(command, log, limit, env=None, cwd=None, passing=(0,)):
    with open(log, "w") as stream:
        try:
            result = subprocess.run([str(part) for part in command], stdout=stream,
                                    stderr=subprocess.STDOUT, env=env, cwd=cwd, timeout=limit)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(str(command[0])).name} did not finish in {limit} s, see {log}")
    if result.returncode not in passing:
        raise FlowError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {log}")
    return result.returncode


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return need(path).read_text()


def run_flow(flow_home):
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
                f"NUM_CORES={CORES}", "finish"], WORK / "flow.log", FLOW_LIMIT_S)
    return WORK / "results" / "ihp-sg13g2" / "dpa_cal" / "base"


def run_timing(flow_home, results, corner):
    library, scale = CORNERS[corner]
    platform = flow_home / "platforms" / "ihp-sg13g2"
    results_file = WORK / f"timing_{corner}.txt"
    env = dict(os.environ,
               FLOW_CORNER=corner,
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_LIB=str(platform / "lib" / library),
               FLOW_SDC=str(FLOW / "dpa_cal.sdc"),
               FLOW_RCX_RULES=str(platform / "rcx_patterns.rules"),
               FLOW_RC_SCALE=str(scale),
               FLOW_SPEF=str(WORK / f"timing_{corner}.spef"),
               FLOW_RESULTS=str(results_file))
    for path in ("FLOW_ODB", "FLOW_LIB", "FLOW_RCX_RULES"):
        need(Path(env[path]))
    run_logged([tool("openroad"), "-no_init", "-exit", FLOW / "timing.tcl"],
               WORK / f"timing_{corner}.log", TIMING_LIMIT_S, env=env)
    return slack_figures(results_file)


def run_drc(pdk_root, gds):
    deck = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    python = os.environ.get("PYTHON_EXE") or tool("python3")
    tool("klayout")
    need(deck)
    need(gds)
    folder = WORK / "drc"
    folder.mkdir()

    # The main and extra rule tables and the antenna rules. Density is left out because fill
    # is added at the top level. The deck's script exits with 1 when it finds markers, so that
    # is a run that counts.
    status = run_logged([python, deck, f"--path={gds}", "--topcell=dpa_cal", f"--run_dir={folder}",
                         "--no_density", "--antenna", f"--mp={CORES}"], WORK / "drc.log", DRC_LIMIT_S,
                        cwd=folder, passing=(0, 1))
    databases = sorted(folder.glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"expected one merged DRC database in {folder}, found {len(databases)}")
    markers = drc_markers(read(databases[0]))
    if status == 1 and markers == 0:
        raise FlowError("the DRC script failed without markers, see drc.log")
    return markers


def main():
    start = time.monotonic()
    try:
        flow_home = setting("FLOW_HOME")
        pdk_root = setting("PDK_ROOT")
        for name in ("make", "openroad", "yosys"):
            tool(name)

        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)

        results = run_flow(flow_home)
        slow = run_timing(flow_home, results, "slow")
        fast = run_timing(flow_home, results, "fast")

        logs = WORK / "logs" / "ihp-sg13g2" / "dpa_cal" / "base"
        reports = WORK / "reports" / "ihp-sg13g2" / "dpa_cal" / "base"
        routing = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        drc = run_drc(pdk_root, results / "6_final.gds")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    minutes = (time.monotonic() - start) / 60
    print(f"slow corner: setup {slow['setup_slack_ns']} ns, hold {slow['hold_slack_ns']} ns", file=sys.stderr)
    print(f"fast corner: setup {fast['setup_slack_ns']} ns, hold {fast['hold_slack_ns']} ns", file=sys.stderr)
    print(f"routing violations {routing}, kit DRC markers {drc}, {minutes:.1f} minutes", file=sys.stderr)

    print(f"setup_slack_ns = {slow['setup_slack_ns']}")
    print(f"hold_slack_ns = {fast['hold_slack_ns']}")
    print(f"violations = {routing + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
