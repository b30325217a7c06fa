"""Feedback array: 10 fF MIM units in common centroid inside a ring of dummies, switches below."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

SIDE = 2.09
GAP = p.MIM_GAP
PITCH = SIDE + GAP
TAB = 0.25           # tab via stack centre below or above its capm
INSET = 0.2          # and in from its side, clear of a dummy's tie

# bottom up, each bit point-symmetric about the centre; the bit-3 and bit-2
# units are grouped so that their bottom plates join on met3
CORE = [
    "2 3 3 3 3",
    "2 1 0 1 2",
    "3 3 3 3 2",
]

core = [["plate" + code for code in line.split()] for line in CORE]
width = len(core[0]) + 2
height = len(core) + 2
sites = [[None] * width] + [[None] + row + [None] for row in core] + [[None] * width]


def drivers(bit):
    """Per bit: the NMOS and the PMOS with their (source, gate, drain)."""
    bit_net, bar, plate = f"cf{bit}", f"cf{bit}_bar", f"plate{bit}"
    inverter_n = ("vss", bit_net, bar, False)
    ground = ("vss", bar, plate, False)
    pass_n = ("fire", bit_net, plate, True)
    inverter_p = ("vdd", bit_net, bar)
    pass_p = ("fire", bar, plate)
    return inverter_n, ground, pass_n, inverter_p, pass_p


# Switch row. The pass gates meet at the well edge so that fire stays short,
# and bits 3 and 1, driven together at the test code, sit next to it.
ORDER = [0, 2, 1, 3]
bits = [drivers(bit) for bit in range(4)]
n_row = [bits[bit][0] for bit in range(4)]
n_row += [bits[bit][1] for bit in ORDER] + [bits[bit][2] for bit in ORDER]
p_row = [bits[bit][4] for bit in reversed(ORDER)] + [bits[bit][3] for bit in range(4)]

layout = p.new_layout()
top = layout.create_cell("feedback_array")

placed = []
x = 0.0
for source, gate, drain, lvt in n_row:
    device = p.mos(top, x, 0.0, 0.42, 0.15, kind="nfet", lvt=lvt)
    placed.append((device, (source, gate, drain), "vss"))
    x = device.diff.right + 0.4
n_right = x - 0.4
p_left = x = n_right + 2.0
for source, gate, drain in p_row:
    device = p.mos(top, x, 0.0, 0.42, 0.35, kind="pfet")
    placed.append((device, (source, gate, drain), "vdd"))
    x = device.diff.right + 0.4
p_right = x - 0.4

# tap rails below the row, so that the plates come down from the array onto
# their tracks without crossing a rail
rail_y = -0.5 - 0.41
rails = {
    "vss": p.tap_row(top, -1.6, n_right + 0.5, rail_y, kind="ptap"),
    "vdd": p.tap_row(top, p_left, p_right, rail_y, kind="ntap"),
}
p.rect(top, "nwell", p_left - 0.18, rail_y - 0.18, p_right + 0.18, 0.6)

# Tracks over the row. fire lies lowest, so that its straps cross no other
# track, and the plates lie on top, nearest the array, each a track apart.
nets = ["fire", ""] + [f"cf{bit}" for bit in range(4)] + [f"cf{bit}_bar" for bit in range(4)]
nets += ["", "plate0", "", "plate2", "", "plate1", "", "plate3", "", "vss"]
nets = [net or f"space{i}" for i, net in enumerate(nets)]
tracks = p.Tracks(top, nets, max(device.gate_top for device, _, _ in placed) + 0.3)
for device, terminals, rail_net in placed:
    rail = rails[rail_net]
    # hook_up straps up to rail.top, so give it the rail's middle
    anchor = db.DBox(rail.left, rail.bottom, rail.right, rail.center().y)
    p.hook_up(top, device, terminals, tracks, anchor, rail_net)
tracks.connect("vss", -1.2, rails["vss"].center().y)

# array, with the gap right of column 3 over the meeting of the pass gates
x0 = n_right + 1.0 - 3 * PITCH - SIDE - GAP / 2
y0 = tracks.top + 1.6


def capm(row, column):
    left, bottom = x0 + column * PITCH, y0 + row * PITCH
    return db.DBox(left, bottom, left + SIDE, bottom + SIDE)


tops = {}
for r, row in enumerate(sites):
    for c, net in enumerate(row):
        unit = p.mim_unit(top, x0 + c * PITCH, y0 + r * PITCH, SIDE)
        if net is None:
            # dummy top plate tied to its own bottom plate
            box = unit["capm"]
            tie_x, tie_y = box.center().x, box.bottom - TAB
            p.via_stack(top, tie_x, tie_y, "met3", "met4")
            p.rect(top, "met4", tie_x - 0.25, tie_y - 0.25, tie_x + 0.25, box.bottom + 0.3)
        else:
            tops[r, c] = unit["top"]


def net_at(row, column):
    if 0 < row < height - 1 and 0 < column < width - 1:
        return sites[row][column]
    return "vss"


# bottom plates of one net side by side are joined on met3, the dummy ring included
BRIDGE = 0.6
for r in range(height):
    for c in range(width):
        box = capm(r, c)
        if c + 1 < width and net_at(r, c) == net_at(r, c + 1):
            mid = box.center().y
            p.rect(top, "met3", box.right, mid - BRIDGE / 2, box.right + GAP, mid + BRIDGE / 2)
        if r + 1 < height and net_at(r, c) == net_at(r + 1, c):
            mid = box.center().x
            p.rect(top, "met3", mid - BRIDGE / 2, box.top, mid + BRIDGE / 2, box.top + GAP)

# mem between neighbouring top plates
strap = 1.0
for (r, c), plate in tops.items():
    if (r, c + 1) in tops:
        mid = plate.center().y
        p.rect(top, "met4", plate.right, mid - strap / 2, tops[r, c + 1].left, mid + strap / 2)
    if (r + 1, c) in tops:
        mid = plate.center().x
        p.rect(top, "met4", mid - strap / 2, plate.top, mid + strap / 2, tops[r + 1, c].bottom)


def tab(row, column, corner):
    """Via stack from a bottom plate down to met1 at one corner, e.g. 'bottom right'."""
    box = capm(row, column)
    vertical, horizontal = corner.split()
    x = box.right - INSET if horizontal == "right" else box.left + INSET
    y = box.top + TAB if vertical == "top" else box.bottom - TAB
    p.via_stack(top, x, y, "met1", "met3")
    # met1 on to the middle of the column gap
    middle = box.right + GAP / 2 if horizontal == "right" else box.left - GAP / 2
    p.rect(top, "met1", x, y - p.STRAP / 2, middle, y + p.STRAP / 2)
    return middle, y


# the two rows of bit 3 meet in the gap right of the centre
x_join, y_upper = tab(3, 3, "bottom right")
_, y_lower = tab(1, 3, "top right")
p.rect(top, "met1", x_join - p.STRAP / 2, y_lower, x_join + p.STRAP / 2, y_upper)

# one way out of the array per plate group, each down its own column gap
EXITS = [
    ("plate2", (1, 1, "bottom left")),
    ("plate1", (2, 2, "bottom left")),
    ("plate0", (2, 3, "bottom left")),
    ("plate3", (1, 3, "bottom right")),
    ("plate1", (2, 4, "bottom right")),
    ("plate2", (2, 5, "bottom right")),
]
for net, (row, column, corner) in EXITS:
    x, y = tab(row, column, corner)
    tracks.connect(net, x, y)

# ring of dummies down to the vss track
x, y = tab(0, 0, "bottom left")
tracks.connect("vss", x, y)
spans = tracks.draw()

# plates are labelled too, so that benches can probe them
for net in ["fire"] + [f"cf{bit}" for bit in range(4)] + [f"plate{bit}" for bit in range(4)]:
    p.label(top, "met2", net, spans[net].left + 0.2, spans[net].center().y)
for net, rail in rails.items():
    p.label(top, "met1", net, rail.center().x, rail.center().y)
centre = tops[2, 3].center()
p.label(top, "met4", "mem", centre.x, centre.y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "feedback_array.gds"))
