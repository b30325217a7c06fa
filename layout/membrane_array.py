"""Membrane array: 20 fF MIM units in common centroid inside a ring of dummies, switches on the left."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

SIDE = 3.01

# bottom up: a digit is that bit's unit, F a fixed unit, - a dummy; each bit
# is point-symmetric about the centre, and the three fixed units share it as
# their centroid with the inner dummies opposite them
CORE = [
    "- 3 2 F 2 3 3",
    "F 3 1 0 1 3 -",
    "3 3 2 - 2 3 F",
]


def site(code):
    if code == "-":
        return None
    return "vss" if code == "F" else "plate" + code


core = [[site(code) for code in line.split()] for line in CORE]
width = len(core[0]) + 2
rows = [[None] * width] + [[None] + row + [None] for row in core] + [[None] * width]

layout = p.new_layout()
top = layout.create_cell("membrane_array")

# switches with their tracks and p-tap rail, left of the array
devices = p.mos_row(top, [(0.42, 0.15)] * 4, kind="nfet")
right = devices[-1].diff.right
nets = ["cm0", "cm1", "cm2", "cm3", "plate0", "plate1", "plate2", "plate3", "vss"]
tracks = p.Tracks(top, nets, max(d.gate_top for d in devices) + 0.3)
rail = p.tap_row(top, 0.0, right + 1.0, tracks.top + 0.45, kind="ptap")
for bit, device in enumerate(devices):
    p.hook_up(top, device, ("vss", f"cm{bit}", f"plate{bit}"), tracks, rail, "vss")
tracks.connect("vss", right + 0.6, rail.bottom)

# array, each bottom plate taken down to its track
tops, drops = p.mim_array(top, rows, SIDE, rail.right + 2.5, tracks.top + 1.0)
for net, x, y in drops:
    tracks.connect(net, x, y)
spans = tracks.draw()

for net in ("cm0", "cm1", "cm2", "cm3"):
    p.label(top, "met2", net, spans[net].left + 0.2, spans[net].center().y)
p.label(top, "met1", "vss", rail.center().x, rail.center().y)
centre = tops[2, 4].center()
p.label(top, "met4", "mem", centre.x, centre.y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "membrane_array.gds"))
