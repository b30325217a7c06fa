"""Feedback array: 10 fF MIM units in common centroid inside a ring of dummies, drivers on the left."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

SIDE = 2.09

# bottom up, each bit point-symmetric about the centre
CORE = [
    "3 3 2 3 3",
    "2 1 0 1 2",
    "3 3 2 3 3",
]

core = [["plate" + code for code in line.split()] for line in CORE]
width = len(core[0]) + 2
rows = [[None] * width] + [[None] + row + [None] for row in core] + [[None] * width]


def drivers(bit):
    """Per bit: the NMOS and the PMOS with their (source, gate, drain)."""
    bit_net, bar, plate = f"cf{bit}", f"cf{bit}_bar", f"plate{bit}"
    nfets = [
        ("vss", bit_net, bar, False),
        ("vss", bar, plate, False),
        ("fire", bit_net, plate, True),
    ]
    pfets = [
        ("vdd", bit_net, bar),
        ("fire", bar, plate),
    ]
    return nfets, pfets


layout = p.new_layout()
top = layout.create_cell("feedback_array")

# NMOS then PMOS in one row
placed = []
x = 0.0
for bit in range(4):
    for source, gate, drain, lvt in drivers(bit)[0]:
        device = p.mos(top, x, 0.0, 0.42, 0.15, kind="nfet", lvt=lvt)
        placed.append((device, (source, gate, drain), "vss"))
        x = device.diff.right + 0.4
n_right = x - 0.4
p_left = x = n_right + 2.0
for bit in range(4):
    for source, gate, drain in drivers(bit)[1]:
        device = p.mos(top, x, 0.0, 0.42, 0.35, kind="pfet")
        placed.append((device, (source, gate, drain), "vdd"))
        x = device.diff.right + 0.4
p_right = x - 0.4

# tracks over the row, p-tap rail over the NMOS and n-tap rail over the PMOS
nets = [f"cf{bit}" for bit in range(4)] + [f"cf{bit}_bar" for bit in range(4)]
nets += ["fire"] + [f"plate{bit}" for bit in range(4)] + ["vss"]
tracks = p.Tracks(top, nets, max(device.gate_top for device, _, _ in placed) + 0.3)
rails = {
    "vss": p.tap_row(top, 0.0, n_right + 1.0, tracks.top + 0.45, kind="ptap"),
    "vdd": p.tap_row(top, p_left, p_right, tracks.top + 0.45, kind="ntap"),
}
for device, terminals, rail_net in placed:
    p.hook_up(top, device, terminals, tracks, rails[rail_net], rail_net)
tracks.connect("vss", n_right + 0.6, rails["vss"].bottom)
p.rect(top, "nwell", p_left - 0.18, -0.18, p_right + 0.18, rails["vdd"].top + 0.18)

# array, each bottom plate taken down to its track
tops, drops = p.mim_array(top, rows, SIDE, rails["vdd"].right + 2.0, tracks.top + 1.0)
for net, x, y in drops:
    tracks.connect(net, x, y)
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
