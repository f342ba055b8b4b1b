# dpa_core layout: gain cells, replica, mirror reference and CB divider on SG13G2
import os
import sys
import tempfile

import klayout.db as db

# device counts and sizes, from spice/dpa_cascode.sp, dpa_replica.sp, dpa_bias.sp and dpa_core.sp
CELLS = 4
CELL_DEVICES = 8                  # CE units and CB devices of one cell
REPLICA_DEVICES = 4               # replica CE units and CB devices
UNIT_DEVICES = 2                  # npn13G2 Nx=1 in one dpa_ce, each with its own emitter resistor
FEED_CHAIN = 8                    # series feed resistors of the mirror reference
R_EMITTER = (4.0, 4.2)            # dpa_ce xre1 and xre2, w and l in um
R_STOPPER = (8.0, 0.5)            # xrcs
R_CA = (2.0, 1.0)                 # xrbs
R_FEED_CE = (1.0, 4.0)            # xrfce
R_FEED_CB = (1.0, 11.0)           # xrfcb
R_REPLICA_FEED_CE = (0.5, 4.0)
R_REPLICA_FEED_CB = (0.5, 11.0)
R_CHAIN = (1.0, 4.0)              # xrf1 to xrf8
R_DIVIDER_TOP = (2.0, 3.6)
R_DIVIDER_BOTTOM = (2.0, 4.3)
C_CA = 4.5                        # xca, square side in um
C_MREF = 52.0                     # xcmref
C_BCB = 40.0                      # xcbcb
MOS_CASCODE = (160.0, 1.0, 16)    # xmc, HV NMOS w and l in um, and gates
MOS_HELPER = (160.0, 1.0, 16)     # xmh
R_BLEED = (2.0, 29.0)             # xrbl

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dpa_core.gds"

# kit PCells
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
# The kit's PCell library writes its modules under fixed names in the temp folder and deletes
# them again, so two builds at once (the sign-off's faults) break each other. Each build gets
# a temp folder of its own.
PCELL_TEMP = tempfile.TemporaryDirectory(prefix="dpa_core_pcells_")
tempfile.tempdir = PCELL_TEMP.name
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

PRIMITIVES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                          "sg13g2_pr.gds")

# floorplan in um: column pitch, row origins, track bands
PITCH = 8.0
X_FIRST = 10.0
Y_CB = 18.2
Y_TOP = 28.5
OUT_TRACK = (22.5, 25.5)
CBB_TRACK = (13.3, 14.1)
EM_TRACK = (8.3, 11.3)
CE_TRACK = (4.3, 5.9)

# CE rows: one device of every dpa_ce in each, with the lower row's tracks relative to its origin
CE_ROWS = [0.0, -24.0]
CE_TRACK_LOWER = (5.7, 7.3)
MID_TRACK_LOWER = CE_TRACK_LOWER
REFERENCE_TRACK_LOWER = (4.3, 5.3)
BB_TRACK = (-6.1, -5.3)
REFB_TRACK = (-4.9, -4.1)
GND_RAIL = (-16.2, -13.5)         # ptap and tie stack of each column

# ground return: rails under both CE rows, straps between them, drops to a TopMetal2 bus
GND_BAND = (-16.2, -12.2)         # Metal5 rail of each row
GND_BAND_LOWER_METALS = (-15.8, -12.3)   # Metal2 and Metal3 beside it, clear of the next ce track
GND_CHANNELS = (4, 5, 6)          # columns of a cell whose right channel holds a row-to-row strap
GND_CHANNEL_WIDTH = 3.0           # Metal5 and TopMetal1
DROP = (41.0, 55.0)               # each cell's drop, from the cell's first column
GND_BUS = 16.0                    # TopMetal2 bus height along the bottom edge
# the replica and reference drop as wide as their units' share of a cell's, so it drops as much
REPLICA_DROP = (DROP[1] - DROP[0]) * (REPLICA_DEVICES + 1) / CELL_DEVICES
OUTPUT_STRAP = 3.5                # ce, em and out straps, for 6.4 mA at 2 mA/um

# band below the CE rows
AUX_LINE = -43.7
BCE_RAIL = -48.26
BCB_RAIL = -55.26
CHAIN_Y = -63.2
DIODE_Y = -67.2
BIAS_CAP_Y = -117.2
GND_BOTTOM = (-121.2, -117.2)
Y_BOTTOM = -121.2

# mirror reference's helper and cascode, stacked under the replica's drop
HELPER_Y = -77.0                  # bottom of each device's fingers
CASCODE_Y = -91.0
MREF_RUN = -61.5                  # mref from the devices to its capacitor at the left end
X_BLEED = 174.0

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("dpa_core")

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
          "TM1": (126, 0), "TM2": (134, 0), "poly": (5, 0), "contact": (6, 0)}
VIAS = {"M1": (19, 0), "M2": (29, 0), "M3": (49, 0), "M4": (66, 0), "M5": (125, 0),
        "TM1": (133, 0)}
PINS = {"M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2), "TM2": (134, 2)}
TEXTS = {"M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}


def um(value):
    return int(round(value * 1000))


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                          um(max(x1, x2)), um(max(y1, y2))))


def via_array(lower, x1, y1, x2, y2):
    if lower == "TM1":
        size, space, margin = 0.9, 1.06, 0.5
    elif lower == "M5":
        size, space, margin = 0.42, 0.42, 0.42
    else:
        size, space, margin = 0.19, 0.29, 0.055
    count_x = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
    count_y = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
    if count_x < 1 or count_y < 1:
        raise ValueError(f"no room for a via above {lower} at {x1:.2f},{y1:.2f}")
    start_x = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    shapes = top.shapes(layout.layer(*VIAS[lower]))
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            shapes.insert(db.Box(um(x), um(y), um(x + size), um(y + size)))


def stack(x1, y1, x2, y2, lower, upper):
    """Metal pads on every layer from lower to upper, with vias between them."""
    first, last = METALS.index(lower), METALS.index(upper)
    for name in METALS[first:last + 1]:
        rect(name, x1, y1, x2, y2)
    for name in METALS[first:last]:
        via_array(name, x1, y1, x2, y2)


def pin(name, net, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    top.shapes(layout.layer(*PINS[name])).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
    top.shapes(layout.layer(*PINS[name])).insert(
        db.Text(net, db.Trans(db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2)))))


def label(name, net, x, y):
    top.shapes(layout.layer(*TEXTS[name])).insert(db.Text(net, db.Trans(db.Point(um(x), um(y)))))


# devices
primitives = db.Layout()
primitives.read(PRIMITIVES)
npn_cell = layout.create_cell("npn13G2")
npn_cell.copy_tree(primitives.cell("npn13G2"))


def npn(x, y):
    top.insert(db.CellInstArray(npn_cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))


def rppd(x, y, size):
    """Vertical rppd with its body from (x, y) to (x + w, y + l); returns the terminal boxes."""
    width, length = size
    cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))
    bottom = (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    upper = (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    return bottom, upper


def rppd_hanging(x, top_center, size):
    """rppd whose upper terminal is centred on top_center."""
    return rppd(x, top_center - size[1] - 0.28, size)


def cmim(x, y, side):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))


def ptap(x, y, width=1.0, length=1.0):
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))


def shapes_x(cell, name):
    """Sorted x spans of a device cell's shapes on one layer, in um from its origin."""
    spans = []
    shapes = cell.begin_shapes_rec(layer(name))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        spans.append((box.left, box.right))
        shapes.next()
    return sorted(spans)


def nmos(centre, y, size, gate_above):
    """HV NMOS centred on x = centre, fingers vertical from y.

    The source strips are joined on Metal2 and Metal3 over the upper half of the fingers and the
    drain strips over the lower half, and the gates by a poly bar above or below the fingers.
    Returns the x span, the source and drain bands and the gate bar's Metal1."""
    width, length, gates = size
    cell = layout.create_cell("nmosHV", "SG13_dev",
                              {"w": f"{width}u", "l": f"{length}u", "ng": str(gates)})
    strips = [(a + b) / 2 for a, b in shapes_x(cell, "M1")]
    fingers = shapes_x(cell, "poly")
    assert len(strips) == gates + 1 and len(fingers) == gates
    x = round(centre - (strips[0] + strips[-1]) / 2, 2)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))
    finger = width / gates
    left, right = x + strips[0] - 0.15, x + strips[-1] + 0.15
    source = (y + finger / 2 + 0.3, y + finger - 0.2)
    drain = (y + 0.2, y + finger / 2 - 0.3)

    # strips widened for Via1, sources up and drains down
    for i, strip in enumerate(strips):
        rect("M1", x + strip - 0.15, y, x + strip + 0.15, y + finger)
        band = source if i % 2 == 0 else drain
        via_array("M1", x + strip - 0.15, band[0], x + strip + 0.15, band[1])
    for band in (source, drain):
        rect("M2", left, band[0], right, band[1])
        rect("M3", left, band[0], right, band[1])
        via_array("M2", left, band[0], right, band[1])

    # gate bar, one contact a finger
    if gate_above:
        reach, bar = (y + finger, y + finger + 1.0), (y + finger + 0.4, y + finger + 1.0)
    else:
        reach, bar = (y - 1.0, y), (y - 1.0, y - 0.4)
    middle = (bar[0] + bar[1]) / 2
    for a, b in fingers:
        rect("poly", x + a, reach[0], x + b, reach[1])
        centre_x = x + (a + b) / 2
        rect("contact", centre_x - 0.08, middle - 0.08, centre_x + 0.08, middle + 0.08)
    rect("poly", x + fingers[0][0], bar[0], x + fingers[-1][1], bar[1])
    gate = (left - 0.5, middle - 0.2, right + 0.5, middle + 0.2)
    rect("M1", *gate)
    return (left, right), source, drain, gate


def channel(x, width, y1, y2):
    """Vertical Metal4 strap in the channel right of the column at x."""
    centre = x + PITCH / 2
    rect("M4", centre - width / 2, y1, centre + width / 2, y2)
    return centre - width / 2, centre + width / 2


# column order: dummy, cells 1 and 2, replica around the reference, cells 3 and 4, dummy
left_replica = REPLICA_DEVICES // 2
right_replica = REPLICA_DEVICES - left_replica
assert left_replica >= 2 and right_replica >= 2 and CELLS % 2 == 0
assert UNIT_DEVICES == len(CE_ROWS)
columns = [("dummy", 0)]
for k in range(1, CELLS // 2 + 1):
    columns += [("cell", k)] * CELL_DEVICES
columns += [("replica", 0)] * left_replica + [("reference", 0)] + [("replica", 0)] * right_replica
for k in range(CELLS // 2 + 1, CELLS + 1):
    columns += [("cell", k)] * CELL_DEVICES
columns += [("dummy", 0)]
column_x = [X_FIRST + i * PITCH for i in range(len(columns))]
X_LAST = column_x[-1]
X_RIGHT = X_LAST + 10.0


def group(kind, number=0):
    return [column_x[i] for i, c in enumerate(columns) if c == (kind, number)]


def shifted(track, row):
    return (track[0] + row, track[1] + row)


def ce_track(row):
    return CE_TRACK if row == CE_ROWS[0] else shifted(CE_TRACK_LOWER, row)


# CE rows: one device with its own emitter resistor in each row of every column but the dummies
def ce_device(x, row, collector_track, base_track):
    npn(x, row)

    # collector up to its track
    rect("M1", x - 0.5, row + 1.02, x + 0.5, collector_track[1] - 0.1)
    stack(x - 0.6, collector_track[0] + 0.1, x + 0.6, collector_track[1] - 0.1, "M1", "M3")

    # base down and left to its track
    rect("M1", x - 0.925, row - 1.25, x - 0.6, base_track[1] - 0.05)
    stack(x - 2.9, base_track[0] + 0.05, x - 2.1, base_track[1] - 0.05, "M1", "M3")
    rect("M1", x - 2.9, base_track[0] + 0.05, x - 0.6, base_track[1] - 0.05)

    # emitter down to its resistor, resistor to ground
    lower, upper = rppd(x - R_EMITTER[0] / 2, row - 7.3 - R_EMITTER[1], R_EMITTER)
    rect("M2", x - 0.5, row - 0.77, x + 0.5, upper[1])
    stack(upper[0], upper[1], upper[2], upper[3], "M1", "M2")
    ground_tie(x, row, lower[3], lower[0], lower[2])


def ground_tie(x, row, y_from, x1, x2):
    rail = shifted(GND_RAIL, row)
    rect("M1", x1, y_from, x2, rail[0] + 0.2)
    ptap(x - 0.5, rail[1])
    stack(x - 0.98, rail[0] + 0.2, x + 0.98, rail[1] - 0.3, "M1", "M5")


def cb_device(x):
    npn(x, Y_CB)

    # collector up to the out track
    rect("M1", x - 0.5, Y_CB + 1.02, x + 0.5, OUT_TRACK[1] - 0.3)
    stack(x - 0.6, OUT_TRACK[0] + 0.3, x + 0.6, OUT_TRACK[1] - 0.3, "M1", "M3")

    # emitter down to the em track
    rect("M2", x - 0.5, EM_TRACK[0] + 0.3, x + 0.5, Y_CB - 0.77)
    stack(x - 0.6, EM_TRACK[0] + 0.3, x + 0.6, EM_TRACK[1] - 0.3, "M2", "M3")

    # base down to the cbb track
    rect("M1", x - 0.925, CBB_TRACK[0] + 0.1, x - 0.6, Y_CB - 1.1)
    rect("M1", x - 2.9, CBB_TRACK[0] + 0.1, x - 0.6, CBB_TRACK[1] - 0.1)
    stack(x - 2.9, CBB_TRACK[0] + 0.1, x - 2.1, CBB_TRACK[1] - 0.1, "M1", "M3")


def cb_dummy(x):
    """CB-row dummy, every terminal to ground down a Metal5 strap to the upper rail."""
    npn(x, Y_CB)
    rect("M1", x - 2.9, Y_CB - 1.25, x + 0.98, Y_CB + 1.26)
    stack(x - 2.9, Y_CB - 1.25, x - 1.4, Y_CB + 1.26, "M1", "M5")
    rect("M5", x - 2.9, GND_BAND[1], x - 1.4, Y_CB + 1.26)


for x, (kind, number) in zip(column_x, columns):
    for row in CE_ROWS:
        if kind == "dummy":
            # every terminal to ground
            npn(x, row)
            rect("M1", x - 0.98, row - 1.25, x + 0.98, row + 1.26)
            ground_tie(x, row, row - 1.25, x - 0.98, x + 0.98)
        elif kind == "replica":
            collector = CE_TRACK if row == CE_ROWS[0] else shifted(MID_TRACK_LOWER, row)
            ce_device(x, row, collector, shifted(BB_TRACK, row))
        elif kind == "reference":
            collector = CE_TRACK if row == CE_ROWS[0] else shifted(REFERENCE_TRACK_LOWER, row)
            ce_device(x, row, collector, shifted(REFB_TRACK, row))
        else:
            ce_device(x, row, ce_track(row), shifted(BB_TRACK, row))
    if kind in ("replica", "cell"):
        cb_device(x)
    else:
        cb_dummy(x)

# ground rails: Metal5 with Metal2 and Metal3 under it, joined at every column's tie stack
for row in CE_ROWS:
    rect("M5", 0.0, GND_BAND[0] + row, X_RIGHT, GND_BAND[1] + row)
    for name in ("M2", "M3"):
        rect(name, 0.0, GND_BAND_LOWER_METALS[0] + row, X_RIGHT, GND_BAND_LOWER_METALS[1] + row)
rect("M5", 0.0, GND_BOTTOM[0], X_RIGHT, GND_BOTTOM[1])
rect("M5", 0.0, GND_BOTTOM[0], 4.0, GND_BAND[1])
rect("M5", X_RIGHT - 4.0, GND_BOTTOM[0], X_RIGHT, GND_BAND[1])
ground_top = GND_BAND[1] + CE_ROWS[0]
ground_bottom = GND_BAND[0] + CE_ROWS[-1]
lower_rail = (GND_BAND[0] + CE_ROWS[-1], GND_BAND[1] + CE_ROWS[-1])


def row_strap(x, drop_below):
    """Metal5 and TopMetal1 strap in the channel right of column x, from rail to rail.

    Over a drop, the drop's own TopVia1 array joins the strap to the lower rail."""
    x1, x2 = x + PITCH / 2 - GND_CHANNEL_WIDTH / 2, x + PITCH / 2 + GND_CHANNEL_WIDTH / 2
    rect("M5", x1, ground_bottom, x2, ground_top)
    rect("TM1", x1, ground_bottom, x2, ground_top)
    for row in CE_ROWS:
        if row == CE_ROWS[-1] and drop_below[0] < x2 and x1 < drop_below[1]:
            continue
        via_array("M5", x1, GND_BAND[0] + row, x2, GND_BAND[1] + row)


def drop(x1, x2):
    """Metal5, TopMetal1 and TopMetal2 from the lower rail down to the bus."""
    for name in ("M5", "TM1", "TM2"):
        rect(name, x1, Y_BOTTOM, x2, lower_rail[1])
    for y1, y2 in [lower_rail, (Y_BOTTOM, Y_BOTTOM + GND_BUS)]:
        via_array("M5", x1, y1, x2, y2)
        via_array("TM1", x1, y1, x2, y2)


# bus along the bottom edge
rect("TM2", 0.0, Y_BOTTOM, X_RIGHT, Y_BOTTOM + GND_BUS)

# bias rails, named for probing
rect("M3", 5.0, BCE_RAIL - 0.5, X_LAST + 4.0, BCE_RAIL + 0.5)
rect("M3", 5.0, BCB_RAIL - 0.5, X_LAST + 4.0, BCB_RAIL + 0.5)
label("M3", "bce", X_FIRST, BCE_RAIL)
label("M3", "bcb", X_FIRST, BCB_RAIL)

# gain cells
for k in range(1, CELLS + 1):
    xs = group("cell", k)
    first, last = xs[0], xs[-1]
    rect("M3", first - 1.0, EM_TRACK[0], last + 1.0, EM_TRACK[1])
    rect("M3", first - 3.0, CBB_TRACK[0], last + 1.0, CBB_TRACK[1])
    rect("M3", first - 1.0, OUT_TRACK[0], last + 1.0, OUT_TRACK[1])
    for row in CE_ROWS:
        track = ce_track(row)
        rect("M3", first - 1.0, track[0], last + 1.0, track[1])
        rect("M3", first - 3.0, BB_TRACK[0] + row, last + 1.0, BB_TRACK[1] + row)

    # output straps to the top edge, in port order after in
    for net, index, track in [("ce", 2, CE_TRACK), ("em", 4, EM_TRACK), ("out", 5, OUT_TRACK)]:
        y_from = ce_track(CE_ROWS[-1])[0] + 0.2 if net == "ce" else track[0] + 0.2
        x1, x2 = channel(xs[index], OUTPUT_STRAP, y_from, Y_TOP)
        stack(x1, track[0] + 0.2, x2, track[1] - 0.2, "M3", "M4")
        if net == "ce":
            for row in CE_ROWS[1:]:
                stack(x1, ce_track(row)[0] + 0.2, x2, ce_track(row)[1] - 0.2, "M3", "M4")
        pin("M4", f"{net}{k}", x1, Y_TOP - 1.0, x2, Y_TOP)

    # base stopper: in reaches it on TopMetal1, which keeps in thin, high and off the output tracks
    line_bb = (first - 0.1, AUX_LINE - 0.4, first + 15.1, AUX_LINE + 0.4)
    rect("M2", *line_bb)
    lower, upper = rppd_hanging(first, AUX_LINE, R_STOPPER)
    via_array("M1", *upper)
    x1, x2 = first + PITCH / 2 - 1.0, first + PITCH / 2 + 1.0
    stack(x1, lower[1], x2, lower[3], "M1", "M3")
    x1, x2 = first + PITCH / 2 - 0.9, first + PITCH / 2 + 0.9
    rect("M3", x1, AUX_LINE - 3.3, x2, lower[3])
    stack(x1, AUX_LINE - 3.3, x2, AUX_LINE - 1.5, "M3", "TM1")
    rect("TM1", x1, AUX_LINE - 3.3, x2, Y_TOP)
    pin("TM1", f"in{k}", x1, Y_TOP - 1.0, x2, Y_TOP)

    # bb node: stopper and mirror feed up to both rows' base tracks
    x1, x2 = channel(xs[1], 1.0, AUX_LINE - 0.4, BB_TRACK[1] - 0.1)
    stack(x1, AUX_LINE - 0.4, x2, AUX_LINE + 0.4, "M2", "M4")
    for row in CE_ROWS:
        stack(x1, BB_TRACK[0] + row + 0.05, x2, BB_TRACK[1] + row - 0.05, "M3", "M4")
    lower, upper = rppd_hanging(first + 14.0, AUX_LINE, R_FEED_CE)
    via_array("M1", *upper)
    stack(*lower, "M1", "M3")

    # CB base network on the cbb node: feed from bcb, Ca through its series resistor
    rect("M2", first + 19.9, AUX_LINE - 0.4, first + 33.1, AUX_LINE + 0.4)
    x1, x2 = channel(xs[3], 1.0, AUX_LINE - 0.4, CBB_TRACK[1] - 0.05)
    stack(x1, AUX_LINE - 0.4, x2, AUX_LINE + 0.4, "M2", "M4")
    stack(x1, CBB_TRACK[0] + 0.05, x2, CBB_TRACK[1] - 0.05, "M3", "M4")
    lower, upper = rppd_hanging(first + 20.0, AUX_LINE, R_FEED_CB)
    via_array("M1", *upper)
    stack(*lower, "M1", "M3")
    lower, upper = rppd_hanging(first + 31.0, AUX_LINE, R_CA)
    via_array("M1", *upper)
    stack(first + 31.1, AUX_LINE - 2.8, first + 32.9, lower[3], "M1", "M5")
    via_array("M5", first + 31.1, AUX_LINE - 3.0, first + 32.9, AUX_LINE - 1.25)
    rect("TM1", first + 31.1, AUX_LINE - 3.0, first + 32.9, AUX_LINE - 1.25)
    rect("TM1", first + 31.1, AUX_LINE - 4.8, first + 39.14, AUX_LINE - 3.0)
    cmim(first + 35.0, AUX_LINE - 7.5, C_CA)
    rect("M5", first + 35.0, AUX_LINE - 2.4, first + 39.5, ground_bottom)

    # ground: row-to-row straps and the cell's own drop to the bus
    cell_drop = (first + DROP[0], first + DROP[1])
    for index in GND_CHANNELS:
        row_strap(xs[index], cell_drop)
    drop(*cell_drop)

# one CE emitter of cells 1 and 4 named for probing
for k in (1, CELLS):
    x = group("cell", k)[0]
    label("M2", f"xcell{k}/xce1/e1", x, CE_ROWS[0] - 3.5)

# replica: mid node on the ce and em tracks, rep on the out track, bases on their own tracks
xr = group("replica")
x_ref = group("reference")[0]
first, last = xr[0], xr[-1]
left_last, right_first = xr[left_replica - 1], xr[left_replica]
rect("M3", first - 1.0, EM_TRACK[0], last + 1.0, EM_TRACK[1])
rect("M3", first - 1.0, CE_TRACK[0], left_last + 1.0, EM_TRACK[1])
rect("M3", right_first - 1.0, CE_TRACK[0], last + 1.0, EM_TRACK[1])
rect("M3", first - 3.0, CBB_TRACK[0], last + 1.0, CBB_TRACK[1])
rect("M3", first - 4.9, OUT_TRACK[0], last + 1.0, OUT_TRACK[1])
for row in CE_ROWS:
    rect("M3", first - 3.0, BB_TRACK[0] + row, last + 1.0, BB_TRACK[1] + row)

# lower rows' mid tracks join the em track right of the replica
for row in CE_ROWS[1:]:
    track = shifted(MID_TRACK_LOWER, row)
    x1, x2 = channel(last, 1.5, track[0], EM_TRACK[1] - 0.2)
    rect("M3", first - 1.0, track[0], x2, track[1])
    stack(x1, track[0] + 0.05, x2, track[1] - 0.05, "M3", "M4")
rect("M3", x1, EM_TRACK[0], last + 1.0, EM_TRACK[1])
stack(x1, EM_TRACK[0] + 0.2, x2, EM_TRACK[1] - 0.2, "M3", "M4")

# rep straight down to the bottom edge
x1, x2 = channel(first - PITCH, 2.0, Y_BOTTOM, OUT_TRACK[1] - 0.2)
stack(x1, OUT_TRACK[0] + 0.2, x2, OUT_TRACK[1] - 0.2, "M3", "M4")
pin("M4", "rep", x1, Y_BOTTOM, x2, Y_BOTTOM + 1.0)

# replica CB bases: feed from bcb
x1, x2 = channel(first, 1.0, AUX_LINE - 0.4, CBB_TRACK[1] - 0.05)
stack(x1, CBB_TRACK[0] + 0.05, x2, CBB_TRACK[1] - 0.05, "M3", "M4")
stack(x1, AUX_LINE - 0.4, x2, AUX_LINE + 0.4, "M2", "M4")
rect("M2", x2, AUX_LINE - 0.4, first + 6.6, AUX_LINE + 0.4)
lower, upper = rppd_hanging(first + 6.0, AUX_LINE, R_REPLICA_FEED_CB)
via_array("M1", *upper)
stack(lower[0], lower[1] - 0.2, lower[2], lower[3], "M1", "M3")

# replica CE bases: feed from bce
x1, x2 = channel(right_first, 1.0, AUX_LINE - 0.4, BB_TRACK[1] - 0.05)
for row in CE_ROWS:
    stack(x1, BB_TRACK[0] + row + 0.05, x2, BB_TRACK[1] + row - 0.05, "M3", "M4")
stack(x1, AUX_LINE - 0.4, x2, AUX_LINE + 0.4, "M2", "M4")
rect("M2", x2, AUX_LINE - 0.4, right_first + 6.8, AUX_LINE + 0.4)
lower, upper = rppd_hanging(right_first + 6.2, AUX_LINE, R_REPLICA_FEED_CE)
via_array("M1", *upper)
stack(lower[0], lower[1] - 0.2, lower[2], lower[3], "M1", "M3")

# replica ground: straps in its channels, a drop centred on the reference
replica_drop = (x_ref - REPLICA_DROP / 2, x_ref + REPLICA_DROP / 2)
for x in xr:
    row_strap(x, replica_drop)
drop(*replica_drop)

# mirror reference: collectors down their own strap to the cascode, bases on refb through the
# feed chain from bce
chain = [rppd(x_ref - 4.5 + 2.0 * i, CHAIN_Y, R_CHAIN) for i in range(FEED_CHAIN)]
refc = (x_ref - PITCH / 2 - 0.75, x_ref - PITCH / 2 + 0.75)
for row in CE_ROWS:
    track = CE_TRACK if row == CE_ROWS[0] else shifted(REFERENCE_TRACK_LOWER, row)
    rect("M3", x_ref - 4.9, track[0], x_ref + 1.0, track[1])
    stack(refc[0], track[0] + 0.1, refc[1], track[1] - 0.1, "M3", "M4")
    rect("M3", x_ref - 3.0, REFB_TRACK[0] + row, x_ref + 4.9, REFB_TRACK[1] + row)
for i in range(FEED_CHAIN - 1):
    end = 0 if i % 2 == 0 else 1
    a, b = chain[i][end], chain[i + 1][end]
    rect("M1", a[0], a[1], b[2], b[3])
last_end = chain[-1][1] if FEED_CHAIN % 2 == 0 else chain[-1][0]
x1, x2 = channel(x_ref, 1.5, last_end[1] - 0.3, REFB_TRACK[1] - 0.05)
for row in CE_ROWS:
    stack(x1, REFB_TRACK[0] + row + 0.05, x2, REFB_TRACK[1] + row - 0.05, "M3", "M4")
rect("M4", x1, last_end[1] - 0.3, last_end[2], last_end[3] + 0.3)
stack(*last_end, "M1", "M4")

# cascode and beta helper, centred under the reference's strap, with a substrate tie between
# The DAC's current enters at the bottom edge straight into the cascode's drains, and the
# reference's own current leaves its collectors on a strap of its own, so the bce rail carries
# base current only. The helper joins that rail near the middle of the four cells' feeds.
strap_centre = (refc[0] + refc[1]) / 2
cascode_span, refc_band, mref_band, bcb_bar = nmos(strap_centre, CASCODE_Y, MOS_CASCODE, False)
helper_span, bce_band, vcc_band, mref_bar = nmos(strap_centre, HELPER_Y, MOS_HELPER, True)
finger = MOS_CASCODE[0] / MOS_CASCODE[2]
tie_y = (HELPER_Y + CASCODE_Y + finger) / 2
ptap(strap_centre - 10.0, tie_y - 0.3, 20.0, 0.6)
stack(x_ref - 2.0, tie_y - 0.7, x_ref + 2.0, tie_y + 0.7, "M1", "M5")

# refc above the cascode, mref from the pin below it
rect("M4", refc[0], refc_band[0] + 0.1, refc[1], CE_TRACK[1] - 0.2)
label("M4", "refc", (refc[0] + refc[1]) / 2, refc_band[1] + 1.0)
stack(refc[0], refc_band[0] + 0.1, refc[1], refc_band[1] - 0.1, "M3", "M4")
rect("M4", refc[0], Y_BOTTOM, refc[1], mref_band[1] - 0.1)
stack(refc[0], mref_band[0] + 0.1, refc[1], mref_band[1] - 0.1, "M3", "M4")
pin("M4", "mref", refc[0], Y_BOTTOM, refc[1], Y_BOTTOM + 1.0)

# mref on to the helper's gate and the run to its capacitor
mref_strap = (strap_centre - 4.5, strap_centre - 3.5)
rect("M4", mref_strap[0], mref_band[0] + 0.1, mref_strap[1], MREF_RUN + 0.5)
stack(mref_strap[0], mref_band[0] + 0.1, mref_strap[1], mref_band[1] - 0.1, "M3", "M4")
stack(mref_strap[0], mref_bar[1], mref_strap[1], mref_bar[3], "M1", "M4")
stack(mref_strap[0], MREF_RUN - 0.5, mref_strap[1], MREF_RUN + 0.5, "M3", "M4")

# cascode gate up to the bcb rail
bcb_strap = (cascode_span[0] - 2.5, cascode_span[0] - 1.5)
rect("M1", bcb_strap[0], bcb_bar[1], bcb_bar[0], bcb_bar[3])
stack(bcb_strap[0], bcb_bar[1], bcb_strap[1], bcb_bar[3], "M1", "M4")
rect("M4", bcb_strap[0], bcb_bar[1], bcb_strap[1], BCB_RAIL + 0.5)
stack(bcb_strap[0], BCB_RAIL - 0.5, bcb_strap[1], BCB_RAIL + 0.5, "M3", "M4")

# helper's sources up to the bce rail, which the feed chain joins on its way
bce_strap = channel(x_ref - 2 * PITCH, 1.0, bce_band[0] + 0.1, BCE_RAIL + 0.5)
stack(bce_strap[0], bce_band[0] + 0.1, bce_strap[1], bce_band[1] - 0.1, "M3", "M4")
stack(bce_strap[0], BCE_RAIL - 0.5, bce_strap[1], BCE_RAIL + 0.5, "M3", "M4")
top_end = chain[0][1]
stack(*top_end, "M1", "M2")
rect("M2", bce_strap[0], top_end[1] - 0.05, top_end[2], top_end[3] + 0.05)
stack(bce_strap[0], top_end[1] - 0.05, bce_strap[1], top_end[3] + 0.05, "M2", "M4")

# bleed from the helper's sources straight to the ground rail under the bus, off the bce rail
lower, upper = rppd(X_BLEED, bce_band[1] - 0.55 - R_BLEED[1], R_BLEED)
rect("M3", helper_span[1], bce_band[0], upper[2], bce_band[1])
stack(*upper, "M1", "M3")
stack(*lower, "M1", "M5")
rect("M5", lower[0], GND_BOTTOM[1], lower[2], lower[3])

# helper's drains to vcc
rect("M3", helper_span[1], vcc_band[0], x_ref + 17.6, vcc_band[1])
stack(x_ref + 15.9, vcc_band[0], x_ref + 17.6, vcc_band[1], "M3", "TM1")

# CB divider from vcc, with two diodes in the lower leg
lower, upper = rppd_hanging(x_ref + 16.0, BCB_RAIL, R_DIVIDER_TOP)
stack(*upper, "M1", "M3")
rect("M1", lower[0], CHAIN_Y + 1.5, lower[2], lower[3])
stack(lower[0], CHAIN_Y + 1.5, lower[2], CHAIN_Y + 3.9, "M1", "TM1")
rect("TM1", x_ref + 15.9, Y_BOTTOM, x_ref + 17.6, CHAIN_Y + 3.9)
pin("TM1", "vcc", x_ref + 15.9, Y_BOTTOM, x_ref + 17.6, Y_BOTTOM + 2.0)

x_d1, x_d2 = x_ref + 21.0, x_ref + 29.0
lower, upper = rppd_hanging(x_d1 - 1.0, BCB_RAIL, R_DIVIDER_BOTTOM)
stack(*upper, "M1", "M3")
npn(x_d1, DIODE_Y)
npn(x_d2, DIODE_Y)
rect("M1", x_d1 - 0.5, DIODE_Y + 1.1, x_d1 + 0.5, lower[3])

# each diode's collector joined to its base around one side
for x, side in [(x_d1, 1.0), (x_d2, -1.0)]:
    outer, inner = x + side * 2.6, x + side * 2.0
    rect("M1", x + side * 0.9, DIODE_Y + 1.02, outer, DIODE_Y + 1.26)
    rect("M1", x + side * 0.9, DIODE_Y - 1.25, outer, DIODE_Y - 1.01)
    rect("M1", inner, DIODE_Y - 1.25, outer, DIODE_Y + 1.26)
rect("M2", x_d1 + 0.5, DIODE_Y - 0.4, x_d2 - 2.0, DIODE_Y + 0.4)
via_array("M1", x_d2 - 2.6, DIODE_Y - 0.4, x_d2 - 2.0, DIODE_Y + 0.4)
stack(x_d2 - 0.9, DIODE_Y - 0.75, x_d2 + 0.9, DIODE_Y + 0.75, "M2", "M5")
rect("M5", x_d2 - 0.9, GND_BOTTOM[1], x_d2 + 0.9, DIODE_Y + 0.75)

# mref and bcb decoupling, top plates fed on TopMetal1 from above
def bias_cap(x_cap, side, rail, tap):
    cmim(x_cap, BIAS_CAP_Y, side)
    stack(tap, rail - 0.5, tap + 2.5, rail + 0.5, "M3", "M5")
    via_array("M5", tap, rail - 0.9, tap + 2.5, rail + 0.9)
    rect("M5", tap, rail - 0.9, tap + 2.5, rail + 0.9)
    rect("TM1", tap, BIAS_CAP_Y + 20.0, tap + 2.5, rail + 0.9)


# bcb's between the drops of cells 3 and 4
x_cap = (group("cell", CELLS - 1)[0] + DROP[1] + group("cell", CELLS)[0] + DROP[0] - C_BCB) / 2
bias_cap(x_cap, C_BCB, BCB_RAIL, x_cap + 0.5)

# mref's is too wide for the gap between two drops, so it sits left of cell 1's drop
# Its Metal5 plate overhangs by 0.6 um and needs 0.6 um more from the wide edge rail and drop.
x_cap = 4.0 + 1.3
assert x_cap + C_MREF + 1.2 <= group("cell", 1)[0] + DROP[0]
bias_cap(x_cap, C_MREF, MREF_RUN, x_cap + C_MREF - 3.5)
rect("M3", x_cap + C_MREF - 3.5, MREF_RUN - 0.5, mref_strap[1], MREF_RUN + 0.5)

# ground pins along the bottom edge, one under each drop
# The extraction lands ground at the first gnd pin only, so the replica's comes first and the
# core bench sees the worst of one landing.
pin("TM2", "gnd", replica_drop[0], Y_BOTTOM, replica_drop[1], Y_BOTTOM + 2.0)
for k in range(1, CELLS + 1):
    x = group("cell", k)[0]
    pin("TM2", "gnd", x + DROP[0], Y_BOTTOM, x + DROP[1], Y_BOTTOM + 2.0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
