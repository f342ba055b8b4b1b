#!/usr/bin/env python3
"""Calibration logic in Icarus: the self-checking testbench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dpa_cal.sv"
BENCHES = {
    "search": ROOT / "benches" / "dpa_cal_tb.sv",
    "reset": ROOT / "benches" / "dpa_cal_reset_tb.sv",
}

# Each testbench stops itself by a watchdog in simulated time. This wall-clock limit only
# catches a simulator that hangs, and is far above the second or so that a run takes.
RUN_LIMIT_S = 300

FAILURES = re.compile(r"failures\s*=\s*(\S*)")


class BenchError(Exception):
    pass


def parse_failures(text):
    """Failure count that a testbench printed, checked against its FAIL lines."""
    counts = []
    listed = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL "):
            listed += 1
        match = FAILURES.fullmatch(line)
        if match:
            counts.append(match.group(1))
    if len(counts) != 1:
        raise BenchError(f"expected one 'failures = N' line, found {len(counts)}")
    if not counts[0].isdigit():
        raise BenchError(f"failure count '{counts[0]}' is not a whole number")
    count = int(counts[0])
    if count != listed:
        raise BenchError(f"the bench counts {count} failures but lists {listed} FAIL lines")
    return count


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run_logged(command, log, timeout=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    cwd=log.parent, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(map(str, command))} did not finish in {timeout} s")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return log.read_text()


def run_bench(name, source, work):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for path in (source, RTL):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    image = work / f"{name}.vvp"
    run_logged([iverilog, "-g2012", "-Wall", "-o", image, source, RTL], work / f"{name}.compile.log")
    output = run_logged([vvp, "-n", image], work / f"{name}.log", timeout=RUN_LIMIT_S)
    return parse_failures(output)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for name, source in BENCHES.items():
            count = run_bench(name, source, work)
            print(f"{name}: {count} failures", file=sys.stderr)
            total += count
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
