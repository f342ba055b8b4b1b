"""Core bench with the ground landing moved, and the emitter resistors' ground ends per cell.

Takes the folder of one run of ``signoff sim signoff/core.toml core --corner tt --out DIR`` and
reruns its deck on copies of the extracted netlist in which the gnd port lands on the node
nearest one pin, through 1 mohm. Writes nothing into the project.

    python3 doc/ground_landing.py DIR
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import rawfile  # noqa: E402
from dpa_measure.wrdata import BadData  # noqa: E402

# gnd pin centres along the bottom edge of the drawn core, in um
PINS = {"cell 1": (66.0, -120.06), "cell 2": (130.0, -120.06), "cell 3": (234.0, -120.06), "cell 4": (298.0, -120.06)}
NEAR_UM = 10.0
# emitter resistors from left to right: cell 1, cell 2, replica and reference, cell 3, cell 4
GROUPS = (("cell 1", 16), ("cell 2", 16), ("replica and reference", 10), ("cell 3", 16), ("cell 4", 16))
GND = "label5x"


def node_places(res_ext):
    """Coordinates in um of the ground net's nodes, from Magic's resistance extraction."""
    scale = None
    places = {}
    for line in res_ext.read_text().splitlines():
        words = line.split()
        if words[:1] == ["scale"]:
            scale = float(words[3]) / 100.0
        elif words[:1] == ["rnode"] and words[1].strip('"').startswith(GND):
            name = words[1].strip('"').replace(".", "")
            places[name] = (float(words[4]) * scale, float(words[5]) * scale)
    if scale is None or not places:
        raise BadData(f"{res_ext} has no scale line or no ground nodes")
    return places


def run(folder):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode or "cell_spread_pct" not in values:
        raise BadData(f"the core bench in {folder} gave no figures")
    return float(values["cell_spread_pct"]), float(values["cell_to_replica"])


def land(base, folder, node):
    """A copy of the run whose gnd port lands on node; the old landing becomes an inner node."""
    shutil.copytree(base, folder)
    netlist = folder / "cells.spice"
    out, inside = [], False
    for line in netlist.read_text().splitlines():
        if line.startswith(".subckt dpa_core"):
            inside = True
        elif inside and line.startswith(".ends"):
            out.append(f"rlanding gnd gnd__{node} 1e-3")
            inside = False
        elif inside:
            line = re.sub(r"(?<=\s)gnd(?=\s|$)", "gnd_extracted_landing", line)
        out.append(line)
    netlist.write_text("\n".join(out) + "\n")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(str(base), str(folder)))


def main(top):
    top = Path(top).resolve()
    base = top / "spec" / "core" / "tt"
    netlist = (base / "cells.spice").read_text()
    places = node_places(top / "cells" / "dpa_core" / "rc" / "flat.res.ext")
    nodes = set(re.findall(r"\bgnd__(\S+)", netlist))
    present = {name: place for name, place in places.items() if name in nodes}
    if not (base / ".spiceinit").exists():
        shutil.copy(top / "spice" / ".spiceinit", base / ".spiceinit")

    spread, ratio = run(base)
    print(f"replica's pin (extracted): cell_spread {spread:.3f} %, cell_to_replica {ratio:.5f}")
    for pin, (x, y) in PINS.items():
        name, place = min(present.items(), key=lambda item: math.dist(item[1], (x, y)))
        distance = math.dist(place, (x, y))
        if distance > NEAR_UM:
            print(f"{pin}'s pin: no extracted node within {NEAR_UM:g} um, not run")
            continue
        folder = top / f"landing_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        land(base, folder, name)
        spread, ratio = run(folder)
        print(f"{pin}'s pin ({name}, {distance:.1f} um away): cell_spread {spread:.3f} %, cell_to_replica {ratio:.5f}")

    # ground ends of the emitter resistors at the extracted landing
    deck = base.parent / "tt_ends"
    shutil.rmtree(deck, ignore_errors=True)
    shutil.copytree(base, deck)
    text = (deck / "run.sp").read_text().replace(str(base), str(deck))
    (deck / "run.sp").write_text(text.replace("\n.endc", "\nset filetype=ascii\nwrite ends.raw\n.endc", 1))
    run(deck)
    voltages = rawfile.read(deck / "ends.raw")
    ends = sorted(
        (places[node][0], voltages[f"v(xdut.gnd__{node})"][0])
        for node in re.findall(r"^X\d+ \S+ gnd__(\S+) \S+ rppd l=4.2u w=4u", netlist, re.M)
    )
    if len(ends) != sum(count for _, count in GROUPS):
        raise BadData(f"{len(ends)} emitter resistors found, not {sum(count for _, count in GROUPS)}")
    for name, count in GROUPS:
        group, ends = [v for _, v in ends[:count]], ends[count:]
        print(f"{name}: ground ends at {1e3 * sum(group) / count:.3f} mV mean, {1e3 * min(group):.3f} to {1e3 * max(group):.3f} mV")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
