"""Leak sink: self-cascoded NMOS mirror, each matched pair between dummies in one row."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

DUMMY = ("vss", "vss", "vss")

# name, w per finger, l, fingers and (source, gate, drain); the upper devices
# are folded in two to match the height of the long ones
ROW = [
    ("dummy", 1.0, 1.0, 1, DUMMY),
    ("diode", 1.0, 8.0, 1, ("vss", "ileak", "tap")),
    ("out", 1.0, 8.0, 1, ("vss", "ileak", "mid")),
    ("dummy", 1.0, 1.0, 1, DUMMY),
    ("dummy", 2.0, 0.5, 2, DUMMY),
    ("diode_top", 2.0, 0.5, 2, ("tap", "ileak", "ileak")),
    ("out_top", 2.0, 0.5, 2, ("mid", "ileak", "mem")),
    ("dummy", 2.0, 0.5, 2, DUMMY),
]

layout = p.new_layout()
top = layout.create_cell("leak_sink")

devices = p.mos_row(top, [(w, l, fingers) for _, w, l, fingers, _ in ROW], kind="nfet")
right = devices[-1].diff.right

# tracks above the row, p-tap rail above them
tracks = p.Tracks(top, ["ileak", "tap", "mid", "mem"], max(d.gate_top for d in devices) + 0.3)
rail = p.tap_row(top, 0.0, right, tracks.top + 0.45, kind="ptap")
for device, (*_, nets) in zip(devices, ROW):
    p.hook_up(top, device, nets, tracks, rail, "vss")
spans = tracks.draw()

for net in ("ileak", "mem"):
    p.label(top, "met2", net, spans[net].center().x, spans[net].center().y)
p.label(top, "met1", "vss", rail.center().x, rail.center().y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "leak_sink.gds"))
