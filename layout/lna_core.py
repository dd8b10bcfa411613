# lna_core layout: thick-oxide input pair and T-capacitor array of stage 1

import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

# klayout -zz loads the kit's library from KLAYOUT_PATH; plain Python has to import it
if db.Library.library_by_name("SG13_dev") is None:
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

OUTPUT = "build/gds/lna_core.gds"

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lna_core")

LAYERS = {
    "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "NWell": 31, "ThickGateOx": 44,
}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, purpose=0):
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(layout.layer(LAYERS[name], purpose)).insert(box)


pcells = {}


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(snap(x), snap(y))))


def via(x, y, bottom, upper, columns=1, rows=1):
    place("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)


def label(net, name, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2, purpose=2)
    text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    top.shapes(layout.layer(LAYERS[name], 2)).insert(text)


# Capacitor array
#
# Each unit is a 0.2 pF cap_cmim. The letter gives the unit's (top, bottom) nets, and
# the map is the inner 9 x 15 grid, top row first. Every group has its centroid on the
# middle cell, and a ring of dummies surrounds the grid.
UNIT = 11.5
GROUPS = {
    "A": ("xp", "inp"),   # C1, 50 units
    "B": ("xn", "inn"),
    "C": ("xp", "tp"),    # C2, 5 units
    "c": ("xn", "tn"),
    "E": ("tp", "outn"),  # C3, 5 units
    "e": ("tn", "outp"),
    "F": ("tp", "tn"),    # C4, 2 + 2 units
    "f": ("tn", "tp"),
    "D": ("vss", "vss"),  # dummy
}
MAP = """
B A B A B A B A B
A B A B D B A B A
B A B A B A B A B
A B A B A B A B A
B A B A B A B A B
A B E F e c C B A
D A e c C E f A D
D D C E D e c D D
D A f e c C E A D
A B c C E F e B A
B A B A B A B A B
A B A B A B A B A
B A B A B A B A B
A B A B D B A B A
B A B A B A B A B
"""
inner = [line.split() for line in reversed(MAP.strip().splitlines())]
columns = len(inner[0]) + 2
rows = len(inner) + 2
grid = [["D"] * columns for _ in range(rows)]
for row, line in enumerate(inner):
    grid[row + 1][1:-1] = line

for letter in GROUPS:
    units = [(i, j) for j in range(rows) for i in range(columns) if grid[j][i] == letter]
    if letter != "D":
        assert sum(i for i, j in units) * 2 == (columns - 1) * len(units), letter
        assert sum(j for i, j in units) * 2 == (rows - 1) * len(units), letter

PLATE = UNIT + 1.2           # Metal5 bottom plate
GAP_X = 1.2                  # twice the rule, against plate-to-plate coupling
GAP_Y = 2.7                  # room above each unit for its top-plate via
PITCH_X = PLATE + GAP_X
PITCH_Y = PLATE + GAP_Y
BUS_WIDTH = 0.3
array_top = rows * PITCH_Y
array_right = columns * PITCH_X - GAP_X
middle = columns // 2

# Every column has a Metal4 bus for each net it needs, under the plates. The order keeps
# the T nodes away from X and from the outputs, since any coupling there moves the gain.
SLOTS = {"outn": 0, "inp": 1, "tp": 2, "vss": 3, "xp": 4, "xn": 5, "shield": 6, "tn": 7, "inn": 8, "outp": 9}


def bus_x(column, net):
    return column * PITCH_X + PLATE / 2 + 1.24 * (SLOTS[net] - 4.5)


# X, the inputs and vss join in Metal3 straps below the array. The T nodes and the outputs
# are only needed in the middle rows, so their straps run in two gaps there, the positive
# nodes out to the left and the negative ones to the right.
STRAPS = {"inp": -1.5, "inn": -3.0, "vss": -4.5, "xp": -6.0, "xn": -7.5,
          "tp": 7 * PITCH_Y + PLATE + 0.6, "outp": 7 * PITCH_Y + PLATE + 2.1,
          "tn": 8 * PITCH_Y + PLATE + 0.6, "outn": 8 * PITCH_Y + PLATE + 2.1}
LEFT = ("inp", "xp", "tp", "outn")
buses = {net: [] for net in STRAPS}

for i in range(columns):
    points = {"vss": [STRAPS["vss"], array_top - 1.5], "shield": [STRAPS["vss"], array_top - 1.5]}
    for j in range(rows):
        upper, lower = GROUPS[grid[j][i]]
        x0, y0 = i * PITCH_X, j * PITCH_Y
        place("cmim", x0 + 0.6, y0 + 0.6, w=f"{UNIT}u", l=f"{UNIT}u")

        # bottom plate down to its bus
        via(bus_x(i, lower), y0 + PLATE / 2, "Metal4", "Metal5", rows=2)
        points.setdefault(lower, [STRAPS[lower]]).append(y0 + PLATE / 2)

        # top plate out past the plate's edge, then down to its bus
        x = bus_x(i, upper)
        rect("TopMetal1", x - 0.82, y0 + PLATE - 1.2, x + 0.82, y0 + PLATE + 0.2)
        via(x, y0 + PLATE + 0.81, "Metal4", "TopMetal1")
        points.setdefault(upper, [STRAPS[upper]]).append(y0 + PLATE + 0.81)

    for net, ys in points.items():
        x = bus_x(i, net)
        rect("Metal4", x - BUS_WIDTH / 2, min(ys) - 0.4, x + BUS_WIDTH / 2, max(ys) + 0.4)
        via(x, STRAPS["vss" if net == "shield" else net], "Metal3", "Metal4")
        buses["vss" if net == "shield" else net].append(x)

for net, y in STRAPS.items():
    half = 0.3 if y < 0 else 0.15
    start, end = -1.0, array_right + 1.0
    if y > 0 and net in LEFT:
        end = max(buses[net], default=start) + 0.15
    elif y > 0:
        start = min(buses[net], default=end) - 0.15
    rect("Metal3", start, y - half, end, y + half)
    if net != "vss":
        x = -1.0 if net in LEFT else array_right
        label(net, "Metal3", x, y - half, x + 1.0, y + half)

# Input pair
#
# Two rows of fingers, ABBA over BAAB, with a one-finger dummy at each row end. The gates
# of A (xm1, on xp) are strapped above the row and those of B (xm2, on xn) and of the
# dummies below it. Each row has an n-tap above and below, within 20 um of every finger.
FINGER = 25.0
GATE = 1.25
FINGER_PITCH = 1.63          # pmosHV: contact row, gate and spacing
PAIR_ROWS = ["DBAABD", "DABBAD"]
ROW_PITCH = 29.5
GAP = 1.0
FINGERS = {"A": 10, "B": 10, "D": 1}
DRAIN = {"A": "dp", "B": "dn", "D": "tail"}
SD_STRAPS = {"tail": (2.0, 23.0), "dp": (10.0,), "dn": (15.0,)}
BAR = 0.5                    # poly bar beyond the finger ends
TAP = 2.75                   # n-tap below each row


def device_width(kind):
    return 0.3 + FINGERS[kind] * FINGER_PITCH


pair_width = sum(device_width(kind) for kind in PAIR_ROWS[0]) + GAP * (len(PAIR_ROWS[0]) - 1)
array_middle = array_right / 2
pair_x = array_middle - pair_width / 2
pair_y = STRAPS["xn"] - 4.0 - (len(PAIR_ROWS) - 1) * ROW_PITCH - FINGER - TAP
tap_ys = [pair_y + row * ROW_PITCH - TAP for row in range(len(PAIR_ROWS) + 1)]
x_left, x_right = pair_x - 3.5, pair_x + pair_width + 3.5
spines = {"dp": pair_x - 3.0, "tail": pair_x - 1.5, "tail_right": pair_x + pair_width + 1.5,
          "dn": pair_x + pair_width + 3.0}

for row, pattern in enumerate(PAIR_ROWS):
    y = pair_y + row * ROW_PITCH
    x = pair_x
    for kind in pattern:
        fingers = FINGERS[kind]
        place("pmosHV", x, y, w=f"{FINGER * fingers:g}u", l=f"{GATE}u", ng=str(fingers))

        # source and drain columns to the row straps
        for k in range(fingers + 1):
            net = "tail" if k % 2 == 0 else DRAIN[kind]
            for strap in SD_STRAPS[net]:
                via(x + 0.15 + k * FINGER_PITCH, y + strap, "Metal1", "Metal2", rows=2)

        # gate fingers joined by a contacted poly bar
        bar = FINGER + BAR if kind == "A" else -BAR
        start = x + 0.34
        length = (fingers - 1) * FINGER_PITCH + GATE
        reach = (FINGER - 0.1, bar) if kind == "A" else (bar, 0.1)
        for k in range(fingers):
            finger = start + k * FINGER_PITCH
            rect("GatPoly", finger, y + reach[0], finger + GATE, y + reach[1])
        rect("GatPoly", start, y + bar - 0.25, start + length, y + bar + 0.25)
        rect("Metal1", start, y + bar - 0.2, start + length, y + bar + 0.2)
        via(start + length / 2, y + bar, "GatPoly", "Metal1", columns=int((length + 0.04) / 0.34))
        if kind == "D":
            rect("Metal1", start, y - TAP + 0.5, start + GATE, y + bar)
        else:
            via(start + length / 2, y + bar, "Metal1", "Metal2", columns=8)
        x += device_width(kind) + GAP

    # gate and drain straps across the row
    rect("Metal2", x_left, y + FINGER + BAR - 0.2, x_right, y + FINGER + BAR + 0.2)
    rect("Metal2", x_left, y - BAR - 0.2, x_right, y - BAR + 0.2)
    for net, centres in SD_STRAPS.items():
        for centre in centres:
            rect("Metal2", x_left, y + centre - 1.0, x_right, y + centre + 1.0)
            for spine in [s for s in spines if s.startswith(net)]:
                via(spines[spine], y + centre, "Metal2", "Metal3", columns=2, rows=2)

    # gates up to the array's X buses
    via(bus_x(middle, "xp"), y + FINGER + BAR, "Metal2", "Metal4", columns=3)
    via(bus_x(middle, "xn"), y - BAR, "Metal2", "Metal4", columns=3)

# n-taps, well and thick oxide
for tap_y in tap_ys:
    place("ntap1", pair_x - 2.0, tap_y, w=f"{pair_width + 4.0:g}u", l="1u")
    for spine in ("tail", "tail_right"):
        via(spines[spine], tap_y + 0.5, "Metal1", "Metal3", columns=2, rows=2)
# the tie is thick-oxide N+ and needs 0.62 um of well around it (NW.e1)
well = (pair_x - 2.65, tap_ys[0] - 0.65, pair_x + pair_width + 2.65, tap_ys[-1] + 1.65)
rect("NWell", *well)
rect("ThickGateOx", *well)

for spine, x in spines.items():
    rect("Metal3", x - 0.3, tap_ys[0], x + 0.3, tap_ys[-1] + 1.0)
    net = spine.split("_")[0]
    if spine != "tail_right":
        label(net, "Metal3", x - 0.3, tap_ys[0], x + 0.3, tap_ys[0] + 1.0)

for net in ("xp", "xn"):
    x = bus_x(middle, net)
    rect("Metal4", x - BUS_WIDTH / 2, pair_y - BAR - 0.2, x + BUS_WIDTH / 2, STRAPS[net])

# Substrate ring
left, right = -4.0, array_right + 4.0
bottom, upper = well[1] - 3.0, array_top + 1.0
place("ptap1", left, bottom, w=f"{right - left:g}u", l="1u")
place("ptap1", left, upper - 1.0, w=f"{right - left:g}u", l="1u")
place("ptap1", left, bottom + 1.0, w="1u", l=f"{upper - bottom - 2.0:g}u")
place("ptap1", right - 1.0, bottom + 1.0, w="1u", l=f"{upper - bottom - 2.0:g}u")
# the strips' Metal1 leaves a notch at each corner
rect("Metal1", left + 0.08, bottom + 0.08, right - 0.08, bottom + 0.92)
rect("Metal1", left + 0.08, upper - 0.92, right - 0.08, upper - 0.08)
rect("Metal1", left + 0.08, bottom + 0.08, left + 0.92, upper - 0.08)
rect("Metal1", right - 0.92, bottom + 0.08, right - 0.08, upper - 0.08)
y = STRAPS["vss"]
rect("Metal3", left + 0.5, y - 0.3, right - 0.5, y + 0.3)
for x in (left + 0.5, right - 0.5):
    via(x, y, "Metal1", "Metal3", columns=2, rows=2)
label("vss", "Metal1", left + 0.1, bottom + 2.0, left + 0.9, bottom + 3.0)

well_region = db.Region(top.begin_shapes_rec(layout.layer(LAYERS["NWell"], 0))).merged()
print(f"lna_core: {right - left:.2f} um x {upper - bottom:.2f} um; pair n-well "
      f"{well_region.area() * layout.dbu ** 2:.1f} um2, {well_region.perimeter() * layout.dbu:.1f} um")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
