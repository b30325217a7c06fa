"""Input steering: one row of nfets then pfets, tracks above it, the n-tap rail on top."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

# name, w, l and (source, gate, drain)
NFETS = [
    ("steer_n", 0.42, 0.5, ("vss", "steer", "steer_bar")),
    ("nor_steer_n", 0.42, 0.15, ("vss", "steer_bar", "gate_mem")),
    ("inv_n", 0.42, 0.15, ("vss", "gate_mem", "gate_ground")),
    ("foot", 0.42, 0.15, ("vss", "foot", "foot")),
    ("nor_decided_n", 0.42, 0.15, ("foot", "decided_bar", "gate_mem")),
]
PFETS = [
    ("nor_decided", 0.42, 0.15, ("nor_mid", "decided_bar", "gate_mem")),
    ("mem_switch", 0.42, 0.15, ("source", "gate_mem", "mem")),
    ("inv_p", 0.42, 0.15, ("inv_up", "gate_mem", "gate_ground")),
    ("ground_switch", 0.42, 0.5, ("source", "gate_ground", "vss")),
    ("inv_starve", 0.42, 0.7, ("vdd", "istarve_p", "inv_up")),
    ("nor_steer", 0.42, 0.15, ("nor_up", "steer_bar", "nor_mid")),
    ("nor_starve0", 0.42, 0.5, ("vdd", "istarve_p", "nor_up")),
    ("nor_starve1", 0.42, 0.5, ("vdd", "istarve_p", "nor_up")),
    ("steer_p", 0.42, 0.5, ("vdd", "steer", "steer_bar")),
]

# gate_mem is the slow node, so its track is narrow and has quiet neighbours,
# away from decided_bar and gate_ground, which swing against it
NETS = ["decided_bar", "foot", "steer", "gate_mem", "vss", "mem", "gate_ground", "source", "steer_bar",
        "nor_mid", "inv_up", "nor_up", "istarve_p"]

GAP = 0.4
WELL_GAP = 0.75      # nfet diffusion to pfet diffusion across the well edge

layout = p.new_layout()
top = layout.create_cell("input_steering")

# one row, nfets left of the well
devices, x = [], 0.0
for index, (_, w, l, nets) in enumerate(NFETS + PFETS):
    kind = "nfet" if index < len(NFETS) else "pfet"
    if index == len(NFETS):
        x += WELL_GAP - GAP
        well_left = x - 0.18
    device = p.mos(top, x, 0.0, w, l, kind=kind)
    devices.append((device, kind, nets))
    x = device.diff.right + GAP
right = devices[-1][0].diff.right
nfet_right = devices[len(NFETS) - 1][0].diff.right

# rails: p-tap under the nfets, n-tap over the tracks above the pfets
tracks = p.Tracks(top, NETS, max(d.gate_top for d, _, _ in devices) + 0.3)
ptap = p.tap_row(top, -0.6, nfet_right, -1.3, kind="ptap")
ntap = p.tap_row(top, well_left + 0.18, right, tracks.top + 0.45, kind="ntap")
for device, kind, nets in devices:
    rail, rail_net = (ptap, "vss") if kind == "nfet" else (ntap, "vdd")
    p.hook_up(top, device, nets, tracks, rail, rail_net)

# the ground switch's drain reaches the p-tap rail left of the nfets
tracks.connect("vss", -0.35, ptap.bottom + 0.1)
spans = tracks.draw(narrow=("gate_mem",))

p.rect(top, "nwell", well_left, -0.18, right + 0.18, ntap.top + 0.18)

for net in ("source", "mem", "steer", "decided_bar", "istarve_p"):
    p.label(top, "met2", net, spans[net].center().x, spans[net].center().y)
p.label(top, "met1", "vdd", ntap.center().x, ntap.center().y)
p.label(top, "met1", "vss", ptap.center().x, ptap.center().y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "input_steering.gds"))
