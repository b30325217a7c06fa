"""Reset sink: 1:4 self-cascoded NMOS mirror with its series switch, in one row."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

DUMMY = ("vss", "vss", "vss")
LOWER = ("vss", "ireset", "mid")
UPPER = ("tail", "ireset", "mem")

# name, w per finger, l, fingers and (source, gate, drain); each diode sits
# in the middle of its outputs
ROW = [
    ("dummy", 1.5, 1.0, 1, DUMMY),
    ("out0", 1.5, 6.0, 1, LOWER),
    ("out1", 1.5, 6.0, 1, LOWER),
    ("diode", 1.5, 6.0, 1, ("vss", "ireset", "tap")),
    ("out2", 1.5, 6.0, 1, LOWER),
    ("out3", 1.5, 6.0, 1, LOWER),
    ("dummy", 1.5, 1.0, 1, DUMMY),
    ("dummy", 3.0, 0.5, 1, DUMMY),
    ("out_top0", 3.0, 0.5, 1, UPPER),
    ("diode_top", 1.5, 0.5, 1, ("tap", "ireset", "ireset")),
    ("out_top1", 3.0, 0.5, 1, UPPER),
    ("dummy", 3.0, 0.5, 1, DUMMY),
    ("switch", 0.42, 0.5, 1, ("mid", "fire", "tail")),
]

layout = p.new_layout()
top = layout.create_cell("reset_sink")

devices = p.mos_row(top, [(w, l, fingers) for _, w, l, fingers, _ in ROW], kind="nfet")
right = devices[-1].diff.right

# tracks above the row, p-tap rail above them
nets = ["ireset", "tap", "mid", "tail", "fire", "mem"]
tracks = p.Tracks(top, nets, max(d.gate_top for d in devices) + 0.3)
rail = p.tap_row(top, 0.0, right, tracks.top + 0.45, kind="ptap")
for device, (*_, nets) in zip(devices, ROW):
    p.hook_up(top, device, nets, tracks, rail, "vss")
spans = tracks.draw()

for net in ("ireset", "fire", "mem"):
    p.label(top, "met2", net, spans[net].center().x, spans[net].center().y)
p.label(top, "met1", "vss", rail.center().x, rail.center().y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "reset_sink.gds"))
