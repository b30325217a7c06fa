"""Synaptic PMOS mirror: diode and output side by side, dummies at the row ends."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

W, L = 2.0, 8.0
DUMMY_L = 1.0
GAP = 0.4

layout = p.new_layout()
top = layout.create_cell("synapse_mirror")

# device row, every device with its source on the left
row = [("dummy", DUMMY_L), ("diode", L), ("out", L), ("dummy", DUMMY_L)]
devices = []
x = 0.0
for name, length in row:
    device = p.mos(top, x, 0.0, W, length, kind="pfet")
    devices.append((name, device))
    x = device.diff.right + GAP
right = devices[-1][1].diff.right

# gate and drain tracks above the row, n-tap rail above them
gate_top = max(device.gate_top for _, device in devices)
tracks = p.Tracks(top, ["isyn", "mem"], gate_top + 0.3)
rail = p.tap_row(top, 0.0, right, tracks.top + 0.45, kind="ntap")

nets = {
    "dummy": ("vdd", "vdd", "vdd"),
    "diode": ("vdd", "isyn", "isyn"),
    "out": ("vdd", "isyn", "mem"),
}
for name, device in devices:
    source, gate, drain = nets[name]
    for x_sd, net in zip(device.sd, (source, drain)):
        if net == "vdd":
            p.strap(top, x_sd, device.sd_top - 0.1, rail.top)
        else:
            tracks.connect(net, x_sd, device.sd_top - 0.1)
    for x_gate in device.gates:
        if gate == "vdd":
            p.strap(top, x_gate, device.gate_top - 0.1, rail.top)
        else:
            tracks.connect(gate, x_gate, device.gate_top - 0.1)
spans = tracks.draw()

# one well over the row and its tap
p.rect(top, "nwell", -0.18, -0.18, right + 0.18, rail.top + 0.18)

p.label(top, "met2", "isyn", spans["isyn"].center().x, spans["isyn"].center().y)
p.label(top, "met2", "mem", spans["mem"].center().x, spans["mem"].center().y)
p.label(top, "met1", "vdd", rail.center().x, rail.center().y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "synapse_mirror.gds"))
