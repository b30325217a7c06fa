"""Synaptic PMOS mirror: diode and output side by side, dummies at the row ends."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

# name, w, l and (source, gate, drain)
ROW = [
    ("dummy", 2.0, 1.0, ("vdd", "vdd", "vdd")),
    ("diode", 2.0, 8.0, ("vdd", "isyn", "isyn")),
    ("out", 2.0, 8.0, ("vdd", "isyn", "out")),
    ("dummy", 2.0, 1.0, ("vdd", "vdd", "vdd")),
]

layout = p.new_layout()
top = layout.create_cell("synapse_mirror")

devices = p.mos_row(top, [(w, l) for _, w, l, _ in ROW], kind="pfet")
right = devices[-1].diff.right

# gate and drain tracks above the row, n-tap rail above them
tracks = p.Tracks(top, ["isyn", "out"], max(d.gate_top for d in devices) + 0.3)
rail = p.tap_row(top, 0.0, right, tracks.top + 0.45, kind="ntap")
for device, (_, _, _, nets) in zip(devices, ROW):
    p.hook_up(top, device, nets, tracks, rail, "vdd")
spans = tracks.draw()

# one well over the row and its tap
p.rect(top, "nwell", -0.18, -0.18, right + 0.18, rail.top + 0.18)

for net, span in spans.items():
    p.label(top, "met2", net, span.center().x, span.center().y)
p.label(top, "met1", "vdd", rail.center().x, rail.center().y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "synapse_mirror.gds"))
