# lna_core layout: thick-oxide input pair and T-capacitor array of stage 1

import os
import sys
from collections import deque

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
    "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopMetal2": 134, "NWell": 31, "ThickGateOx": 44,
}
SWAP = {"inp": "inn", "xp": "xn", "tp": "tn", "outp": "outn", "dp": "dn"}
SWAP |= {value: key for key, value in SWAP.items()}

# The two halves of the array are mirror images about the axis x = AXIS, and the two rows
# of the pair are turned by 180 degrees about the pair's centre. Either copy swaps every
# positive net for its negative twin, so each coupling of xp and tp has its twin on xn and tn.
AXIS = 132.5
ONCE = (db.DTrans(),)
MIRROR = (db.DTrans(), db.DTrans(db.DTrans.M90, 2 * AXIS, 0))


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, copies=ONCE, purpose=0):
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    for copy in copies:
        top.shapes(layout.layer(LAYERS[name], purpose)).insert(box.transformed(copy))


pcells = {}


def place(name, x, y, copies=ONCE, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    for copy in copies:
        top.insert(db.DCellInstArray(pcells[key].cell_index(), copy * db.DTrans(snap(x), snap(y))))


STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def via(x, y, bottom, upper, copies=ONCE, columns=1, rows=1):
    place("via_stack", x, y, copies, b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)
    # the stack's own landing pads on the metals in between are under the minimum area (Mn.d)
    for name in STACK[STACK.index(bottom) + 1:STACK.index(upper)]:
        if name in ("Metal2", "Metal3", "Metal4"):
            rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2, copies)


def label(net, name, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2, purpose=2)
    text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    top.shapes(layout.layer(LAYERS[name], 2)).insert(text)


# Input pair
#
# Each row is one 152-finger pmosHV: a dummy finger at each end and 75 units of two fingers
# that share a drain, A (xm1, on xp) or B (xm2, on xn). Row 0 reads ABBA...ABA...ABBA, a
# palindrome, and row 1 is row 0 turned about the pair's centre, so it reads BAAB...BAB...BAAB
# and both devices share one centroid.
# Gates are contacted at one end of each finger and drains leave at the other end, so no
# strap runs over the gates: in row 0 the A gates and the B drains leave at the top and
# the B gates, the A drains and the sources at the bottom.
PITCH = 1.63                 # pmosHV at l = 1.25 um: contact column, gate and spacing
FINGER = 10.0
GATE = 1.25
UNITS = 75
FINGERS = 2 * UNITS + 2
ROW_WIDTH = FINGERS * PITCH + 0.3
PATTERN = "ABBA" * 9 + "ABA" + "ABBA" * 9
ROW_X = AXIS - ROW_WIDTH / 2
ROW_Y = 8.0

# strap centres, from the row's lower edge; the drain straps keep 3 um from the X straps
XP_STRAP = 10.33             # over the A gate contacts
DN_STRAP = XP_STRAP + 3.0
XN_STRAP = FINGER - XP_STRAP # over the B gate contacts
DP_STRAP = FINGER - DN_STRAP
TAP = DP_STRAP - 1.37
CHANNEL = 2 * (DN_STRAP + 1.0 - FINGER)    # between the rows: xp, dn, vss, dp, xn
CENTRE_Y = ROW_Y + FINGER + CHANNEL / 2
TURN = (db.DTrans(), db.DTrans(db.DTrans.R180, 2 * AXIS, 2 * CENTRE_Y))
PAIR_TOP = 2 * CENTRE_Y - ROW_Y - TAP
SPINES = {"tail": ROW_X - 1.2, "dp": ROW_X - 3.3, "xp": ROW_X - 5.0}


def column_x(k):
    return ROW_X + 0.15 + k * PITCH


def finger_x(k):
    return ROW_X + 0.34 + k * PITCH


def strap(y, x1, x2):
    rect("Metal2", x1, ROW_Y + y - 0.13, x2, ROW_Y + y + 0.13, TURN)


place("pmosHV", ROW_X, ROW_Y, TURN, w=f"{FINGERS * FINGER:g}u", l=f"{GATE}u", ng=str(FINGERS))

gates = {"A": [], "B": []}
for unit, kind in enumerate(PATTERN):
    fingers = (2 * unit + 1, 2 * unit + 2)
    drain = column_x(2 * unit + 2)
    gates[kind].append(drain)

    # gate contacts at one end of both fingers, joined in Metal1 under the X strap
    sign = 1 if kind == "A" else -1
    edge = FINGER if kind == "A" else 0.0
    for finger in fingers:
        x = finger_x(finger)
        rect("GatPoly", x, ROW_Y + edge, x + GATE, ROW_Y + edge + sign * 0.48, TURN)
        centre = x + GATE / 2
        rect("Cont", centre - 0.08, ROW_Y + edge + sign * 0.25, centre + 0.08, ROW_Y + edge + sign * 0.41, TURN)
    left, right = finger_x(fingers[0]) + GATE / 2 - 0.13, finger_x(fingers[1]) + GATE / 2 + 0.13
    rect("Metal1", left, ROW_Y + edge + sign * 0.20, right, ROW_Y + edge + sign * 0.46, TURN)
    via(drain, ROW_Y + (XP_STRAP if kind == "A" else XN_STRAP), "Metal1", "Metal2", TURN)

    # the drain leaves at the other end
    target = DP_STRAP if kind == "A" else DN_STRAP
    start = 0.0 if kind == "A" else FINGER
    rect("Metal1", drain - 0.08, ROW_Y + min(start, target), drain + 0.08, ROW_Y + max(start, target), TURN)
    via(drain, ROW_Y + target, "Metal1", "Metal2", TURN)

# sources down to the n-tap below the row
for k in [0] + list(range(1, FINGERS, 2)) + [FINGERS]:
    x = column_x(k)
    rect("Metal1", x - 0.08, ROW_Y + TAP + 0.5, x + 0.08, ROW_Y, TURN)

# dummy gates tied to the sources beside them
for finger in (0, FINGERS - 1):
    x = finger_x(finger)
    rect("GatPoly", x, ROW_Y - 0.48, x + GATE, ROW_Y, TURN)
    rect("Cont", x + GATE / 2 - 0.08, ROW_Y - 0.41, x + GATE / 2 + 0.08, ROW_Y - 0.25, TURN)
    rect("Metal1", column_x(finger) - 0.08, ROW_Y - 0.46, column_x(finger + 1) + 0.08, ROW_Y - 0.20, TURN)

# straps, each only as long as its row needs, out to its spine
right_spines = {net: 2 * AXIS - x for net, x in SPINES.items()}
strap(XP_STRAP, SPINES["xp"] - 0.2, max(gates["A"]) + 0.2)
strap(DP_STRAP, SPINES["dp"] - 0.2, max(gates["A"]) + 0.2)
strap(XN_STRAP, min(gates["B"]) - 0.2, right_spines["xp"] + 0.2)
strap(DN_STRAP, min(gates["B"]) - 0.2, right_spines["dp"] + 0.2)
for net, y in (("xp", XP_STRAP), ("dp", DP_STRAP)):
    via(SPINES[net], ROW_Y + y, "Metal2", "Metal3", TURN)
    via(right_spines[net], ROW_Y + {"xp": XN_STRAP, "dp": DN_STRAP}[net], "Metal2", "Metal3", TURN)

# n-tap under each row, tied to a tail spine at both ends
place("ntap1", ROW_X - 2.0, ROW_Y + TAP, TURN, w=f"{ROW_WIDTH + 4.0:g}u", l="1u")
for x in (SPINES["tail"], right_spines["tail"]):
    via(x, ROW_Y + TAP + 0.5, "Metal1", "Metal3", TURN)

for net, x in SPINES.items():
    rect("Metal3", x - 0.2, ROW_Y + TAP, x + 0.2, PAIR_TOP, TURN)

# the tie is thick-oxide N+ and needs 0.62 um of well around it (NW.e1)
well = (ROW_X - 2.65, ROW_Y + TAP - 0.65, ROW_X + ROW_WIDTH + 2.65, PAIR_TOP + 0.65)
rect("NWell", *well)
rect("ThickGateOx", *well)


# Capacitor array
#
# Each unit is a 0.2 pF cap_cmim. The map is the left half, ring of dummies included, top
# row first; the right half is its mirror image with every net swapped. A letter gives the
# unit's (top, bottom) nets. Every top plate is on X or a T node, since the bottom plate
# carries the larger parasitic to the substrate.
UNIT = 11.5
GROUPS = {
    "A": ("xp", "inp"),   # C1, 50 units
    "c": ("xp", "tp"),    # C2, 5 units
    "E": ("tp", "outn"),  # C3, 5 units
    "F": ("tp", "tn"),    # C4, 2 units; their twins on the right have the top plate on tn
    "D": ("vss", "vss"),  # dummy
}
MAP = """
D D D D D D D D D
D D D c c E E E F
D A A c c c E E F
D A A A A A A A A
D A A A A A A A A
D A A A A A A A A
D A A A A A A A A
D A A A A A A A A
D A A A A A A A A
D D D D D D D D D
"""
grid = [line.split() for line in reversed(MAP.strip().splitlines())]
columns, rows = len(grid[0]), len(grid)

GAP = 2.4
AXIS_GAP = 3.6               # room for the bridge units' links across the axis
TOP_GAP = 4.8                # room for the T node's link above the C2 units
PITCH_X = UNIT + GAP
X = [AXIS - AXIS_GAP / 2 - UNIT - (columns - 1 - i) * PITCH_X for i in range(columns)]
Y = [PAIR_TOP + 3.25 + j * PITCH_X for j in range(rows - 1)]
Y.append(Y[-1] + UNIT + TOP_GAP)
ARRAY_TOP = Y[-1] + UNIT + 0.6

for j in range(rows):
    for i in range(columns):
        place("cmim", X[i], Y[j], MIRROR, w=f"{UNIT}u", l=f"{UNIT}u")


def bridge(name, a, b, offset, width):
    """A strap of layer name across the gap between the neighbouring units a and b."""
    (i, j), (k, m) = sorted((a, b))
    if k > i:
        y = Y[j] + UNIT / 2 + offset
        rect(name, X[i] + UNIT - 0.5, y - width / 2, X[k] + 0.5, y + width / 2, MIRROR)
        return (X[i] + UNIT + X[k]) / 2, y
    x = X[i] + UNIT / 2 + offset
    rect(name, x - width / 2, Y[j] + UNIT - 0.5, x + width / 2, Y[m] + 0.5, MIRROR)
    return x, (Y[j] + UNIT + Y[m]) / 2


def tree(side, net, root):
    """Edges of a breadth-first spanning tree over the units whose plate on side is on net."""
    members = {(i, j) for j in range(rows) for i in range(columns) if GROUPS[grid[j][i]][side] == net}
    seen, edges, queue = {root}, [], deque([root])
    while queue:
        i, j = queue.popleft()
        for neighbour in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if neighbour in members and neighbour not in seen:
                seen.add(neighbour)
                edges.append(((i, j), neighbour))
                queue.append(neighbour)
    assert seen == members, (net, members - seen)
    return edges


# Plates of one net are joined across the gaps to their neighbours, the top plates in
# TopMetal1 and the bottom plates in Metal5, offset from each other so that the two bridges
# never overlap. The dummies join both plates at each bridge.
for net, root in (("xp", (1, 1)), ("tp", (5, 8))):
    for a, b in tree(0, net, root):
        bridge("TopMetal1", a, b, 3.0, 1.64)
for net, root in (("inp", (1, 1)), ("tp", (3, 8)), ("outn", (5, 8)), ("tn", (8, 8))):
    for a, b in tree(1, net, root):
        bridge("Metal5", a, b, -3.0, 1.0)
for a, b in tree(0, "vss", (0, 0)):
    bridge("TopMetal1", a, b, 3.0, 1.64)
    via(*bridge("Metal5", a, b, 3.0, 1.0), "Metal5", "TopMetal1", MIRROR)

# the dummy rows at top and bottom continue across the axis
for j in (0, rows - 1):
    y = Y[j] + UNIT / 2 + 3.0
    rect("TopMetal1", X[-1] + UNIT - 0.5, y - 0.82, 2 * AXIS - X[-1] - UNIT + 0.5, y + 0.82)
    rect("Metal5", X[-1] + UNIT - 0.5, y - 0.5, 2 * AXIS - X[-1] - UNIT + 0.5, y + 0.5)
    via(AXIS, y, "Metal5", "TopMetal1")

# T node: the C2 bottom plates meet the tp top plates in the wide gap under the top dummies.
# The link keeps 1.64 um from the C2 top plates (xp) below and the dummies above (TM1.b).
link_y = Y[-2] + UNIT + TOP_GAP / 2
rect("Metal5", X[4] + 8.0, Y[-2] + UNIT, X[4] + 9.0, link_y + 0.31, MIRROR)
rect("TopMetal1", X[4] + 7.6, link_y - 0.82, X[5] + 1.72, link_y + 0.82, MIRROR)
rect("TopMetal1", X[5] + 0.08, Y[-2] + UNIT - 0.5, X[5] + 1.72, link_y, MIRROR)
via(X[4] + 8.5, link_y, "Metal5", "TopMetal1", MIRROR)

# C4 across the axis: the F units' bottom plate (tn) reaches the top plate of its right-hand
# twin, and that twin's bottom plate (tp) the top plate of the lower F unit. The two links
# are turned by 180 degrees about the centre of the four units, so they stay twins.
centre = db.DPoint(AXIS, (Y[-3] + Y[-2] + UNIT) / 2)
BRIDGE_TURN = (db.DTrans(), db.DTrans(db.DTrans.R180, 2 * centre.x, 2 * centre.y))
y = Y[-2] + UNIT / 2
rect("Metal5", X[-1] + UNIT, y - 0.4, AXIS + 0.95, y + 0.4, BRIDGE_TURN)
rect("TopMetal1", AXIS - 0.2, y - 0.82, AXIS + AXIS_GAP / 2 + 0.7, y + 0.82, BRIDGE_TURN)
via(AXIS + 0.62, y, "Metal5", "TopMetal1", BRIDGE_TURN)

# X: the spine beside the pair climbs past the dummies and lands on the first C1 unit
trunk_y = Y[1] + UNIT / 2
rect("Metal3", SPINES["xp"] - 0.2, PAIR_TOP, SPINES["xp"] + 0.2, trunk_y, MIRROR)
via(SPINES["xp"], trunk_y, "Metal3", "TopMetal2", MIRROR)
rect("TopMetal2", SPINES["xp"] - 1.0, trunk_y - 1.0, X[1] + 3.0, trunk_y + 1.0, MIRROR)
via(X[1] + 2.0, trunk_y, "TopMetal1", "TopMetal2", MIRROR)

# ports: the bottom-plate nets leave under the dummies in Metal4
exits = {"inp": ((1, 3), "left"), "tp": ((3, 8), "up"), "outn": ((6, 8), "up")}
for net, ((i, j), way) in exits.items():
    if way == "left":
        y = Y[j] + UNIT / 2
        via(X[i] + 2.0, y, "Metal4", "Metal5", MIRROR)
        rect("Metal4", X[0] - 1.5, y - 0.15, X[i] + 2.0, y + 0.15, MIRROR)
    else:
        x = X[i] + 3.0
        via(x, Y[j] + UNIT - 2.0, "Metal4", "Metal5", MIRROR)
        rect("Metal4", x - 0.15, Y[j] + UNIT - 2.0, x + 0.15, ARRAY_TOP + 0.9, MIRROR)

# Substrate ring
LEFT, RIGHT = 0.0, 2 * AXIS
BOTTOM, UPPER = 0.0, ARRAY_TOP + 2.5
place("ptap1", LEFT, BOTTOM, w=f"{RIGHT - LEFT:g}u", l="1u")
place("ptap1", LEFT, UPPER - 1.0, w=f"{RIGHT - LEFT:g}u", l="1u")
place("ptap1", LEFT, BOTTOM + 1.0, w="1u", l=f"{UPPER - BOTTOM - 2.0:g}u")
place("ptap1", RIGHT - 1.0, BOTTOM + 1.0, w="1u", l=f"{UPPER - BOTTOM - 2.0:g}u")
# the strips' Metal1 leaves a notch at each corner
rect("Metal1", LEFT + 0.08, BOTTOM + 0.08, RIGHT - 0.08, BOTTOM + 0.92)
rect("Metal1", LEFT + 0.08, UPPER - 0.92, RIGHT - 0.08, UPPER - 0.08)
rect("Metal1", LEFT + 0.08, BOTTOM + 0.08, LEFT + 0.92, UPPER - 0.08)
rect("Metal1", RIGHT - 0.92, BOTTOM + 0.08, RIGHT - 0.08, UPPER - 0.08)

# vss: the shield between the pair's rows and the dummies, down to the ring
rect("Metal2", LEFT + 0.2, CENTRE_Y - 0.13, RIGHT - 0.2, CENTRE_Y + 0.13)
for x in (LEFT + 0.5, RIGHT - 0.5):
    via(x, CENTRE_Y, "Metal1", "Metal2")
for j in (6, 8):
    y = Y[j] + UNIT / 2 + 3.0
    rect("Metal5", LEFT + 0.2, y - 0.5, X[0], y + 0.5, MIRROR)
    via(LEFT + 0.5, y, "Metal1", "Metal5", MIRROR)
for i in (1, 8):
    x = X[i] + UNIT / 2 + 3.0
    rect("Metal5", x - 0.5, Y[-1] + UNIT, x + 0.5, UPPER - 0.2, MIRROR)
    via(x, UPPER - 0.5, "Metal1", "Metal5", MIRROR)

# port labels
for net, x in SPINES.items():
    label(net, "Metal3", x - 0.2, ROW_Y + TAP, x + 0.2, ROW_Y + TAP + 1.0)
label("xn", "Metal3", right_spines["xp"] - 0.2, ROW_Y + TAP, right_spines["xp"] + 0.2, ROW_Y + TAP + 1.0)
label("dn", "Metal3", right_spines["dp"] - 0.2, ROW_Y + TAP, right_spines["dp"] + 0.2, ROW_Y + TAP + 1.0)
for net, ((i, j), way) in exits.items():
    twin = 2 * AXIS
    if way == "left":
        y = Y[j] + UNIT / 2
        label(net, "Metal4", X[0] - 1.5, y - 0.15, X[0] - 0.9, y + 0.15)
        label(SWAP[net], "Metal4", twin - X[0] + 0.9, y - 0.15, twin - X[0] + 1.5, y + 0.15)
    else:
        x = X[i] + 3.0
        label(net, "Metal4", x - 0.15, ARRAY_TOP + 0.3, x + 0.15, ARRAY_TOP + 0.9)
        label(SWAP[net], "Metal4", twin - x - 0.15, ARRAY_TOP + 0.3, twin - x + 0.15, ARRAY_TOP + 0.9)
label("vss", "Metal1", LEFT + 0.1, BOTTOM + 2.0, LEFT + 0.9, BOTTOM + 3.0)

well_region = db.Region(top.begin_shapes_rec(layout.layer(LAYERS["NWell"], 0))).merged()
print(f"lna_core: {RIGHT - LEFT:.2f} um x {UPPER - BOTTOM:.2f} um; pair n-well "
      f"{well_region.area() * layout.dbu ** 2:.1f} um2, {well_region.perimeter() * layout.dbu:.1f} um")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
