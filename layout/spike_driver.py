"""Spike driver: a pfet row and an nfet row facing one channel of tracks, inverters at the left end."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

UNIT = (0.42, 0.5, p.SD)
N_UNIT = (0.42, 2.0, p.SD)
CAP = (5.0, 2.0, p.SD)

# Short devices get long sources and drains, so that their gate strap clears
# the neighbouring straps and via pads. inv2_p's match inv2_n's longer gate,
# which puts both fire contacts, and both out1 gate contacts, on one via each.
SHORT = 0.65
INV2_P = 1.14

# inverter columns, pfet over nfet with their gates at one x; the pfets are
# drawn flipped, gate bar down, and sit in the channel, and the two switches of
# the hold current stand alone:
# name, (w, l, source/drain length) and (source, gate, drain)
INVERTERS = [
    (("inv1_p", (0.84, 0.15, SHORT), ("up1", "in", "out1")),
     ("inv1_n", (0.42, 0.15, SHORT), ("down1", "in", "out1"))),
    (("inv2_p", (0.42, 0.15, INV2_P), ("up2", "out1", "fire")),
     ("inv2_n", (0.42, 1.0, p.SD), ("vss", "out1", "fire"))),
    (("inv3_p", (0.42, 0.15, SHORT), ("up3", "out1", "spike")),
     ("inv3_n", (0.42, 0.15, SHORT), ("vss", "out1", "spike"))),
    (("hold2_switch", (0.42, 0.15, SHORT), ("hold1", "out1", "up2")), None),
    (("hold1_switch", (0.42, 1.0, p.SD), ("hold1", "fire", "up1")), None),
]


def units(name, count, kind, drain):
    rail, size = ("vdd", UNIT) if kind == "p" else ("vss", N_UNIT)
    return [(f"{name}{i}", size, (rail, "istarve_" + kind, drain)) for i in range(count)]


p1 = units("starve1_p", 10, "p", "up1")
hold = units("hold1_p", 10, "p", "hold1")
p2 = units("starve2_p", 18, "p", "up2")
p3 = units("starve3_p", 3, "p", "up3")
n1 = units("starve1_n", 6, "n", "down1")

# each bias diode among its unit copies, dummies at the row ends
P_UNITS = [
    ("dummy", UNIT, ("vdd", "vdd", "vdd")),
    *p2[:len(p2) // 2], *hold[:5], *p1[:5], p3[0],
    ("bias_p", UNIT, ("vdd", "istarve_p", "istarve_p")),
    *p3[1:], *p1[5:], *hold[5:], *p2[len(p2) // 2:],
    ("dummy", UNIT, ("vdd", "vdd", "vdd")),
]
N_UNITS = [
    ("dummy", N_UNIT, ("vss", "vss", "vss")),
    *n1[:3],
    ("bias_n", N_UNIT, ("vss", "istarve_n", "istarve_n")),
    *n1[3:],
    ("dummy", N_UNIT, ("vss", "vss", "vss")),
]
P_CAPS = [(f"decouple_n{i}", CAP, ("vdd", "istarve_n", "vdd")) for i in range(6)]
N_CAPS = [(f"decouple_p{i}", CAP, ("vss", "istarve_p", "vss")) for i in range(5)]

# Channel tracks from the nfet row upwards. The inverters close in on in and
# out1 from both sides and the source tracks pass over the flipped pfets, so
# every strap on out1 stays short: each fF there cost about 15 ns of ton
# (driver bench of spike_driver.toml, ff_hot, extracted). The empty place keeps
# the source tracks off the pfet gate stubs on out1. Right of the inverters,
# the height of in carries istarve_n and the decoupling's piece of istarve_p,
# with only short nets beside them; the pfet units have their own istarve_p
# track above. down1, spike and fire run below the nfets. The switch on fire
# stands in the last column, so its gate strap passes the nfet row where it is
# empty.
NETS = ["in", "out1", "", "up1", "up2", "up3", "hold1"]
BELOW = ["down1", "spike", "fire"]

UNIT_GAP = 0.27
GAP = 0.4
UNIT_PITCH = UNIT[1] + 2 * p.SD + UNIT_GAP
N_UNIT_PITCH = N_UNIT[1] + 2 * p.SD + UNIT_GAP
CLEAR = 0.32         # channel tracks to the lowest poly or met1 of a row


def gate_offset(l, sd):
    return sd + l / 2


def place_rows(cell, n_y, p_y, inverter_y):
    """Draw both rows and return their (device, nets) lists.

    The nfets are aligned at the top of the decoupling devices. inverter_y
    is where the flipped inverter pfets put their lowest shape.
    """
    p_row, n_row = [], []

    def draw(row, kind, x, y, spec, flipped=False):
        _, (w, l, sd), nets = spec
        if kind == "nfet":
            y += CAP[0] - w
        if flipped:
            device = p.mos_flipped(cell, x, y + p.BAR_GAP + p.BAR, w, l, kind=kind, sd=sd)
        else:
            device = p.mos(cell, x, y, w, l, kind=kind, sd=sd)
        row.append((device, nets))
        return device

    # inverters
    x = 0.0
    for p_spec, n_spec in INVERTERS:
        specs = [spec for spec in (p_spec, n_spec) if spec]
        gate = x + max(gate_offset(*spec[1][1:]) for spec in specs)
        pfet = draw(p_row, "pfet", gate - gate_offset(*p_spec[1][1:]), inverter_y, p_spec, flipped=True)
        right = pfet.diff.right
        if n_spec:
            nfet = draw(n_row, "nfet", gate - gate_offset(*n_spec[1][1:]), n_y, n_spec)
            right = max(right, nfet.diff.right)
        x = right + GAP

    # pfet units, nfet decoupling under the first of them and the nfet units
    # ending under the last of them
    start = x + 0.2
    for i, spec in enumerate(P_UNITS):
        draw(p_row, "pfet", start + i * UNIT_PITCH, p_y, spec)
    x = start
    for spec in N_CAPS:
        x = draw(n_row, "nfet", x, n_y, spec).diff.right + GAP
    first = start + len(P_UNITS) * UNIT_PITCH - len(N_UNITS) * N_UNIT_PITCH
    assert first >= x, "nfet units run into the decoupling"
    for i, spec in enumerate(N_UNITS):
        draw(n_row, "nfet", first + i * N_UNIT_PITCH, n_y, spec)

    # pfet decoupling past the end of both rows
    x = max(device.diff.right for device, _ in p_row + n_row) + GAP
    for spec in P_CAPS:
        x = draw(p_row, "pfet", x, p_y, spec).diff.right + GAP
    return p_row, n_row


class Route:
    """Tracks for hook_up, with some nets sent elsewhere."""

    def __init__(self, tracks, elsewhere):
        self.tracks = tracks
        self.elsewhere = elsewhere

    def connect(self, net, x, y_from):
        self.elsewhere.get(net, self.tracks).connect(net, x, y_from)


layout = p.new_layout()
top = layout.create_cell("spike_driver")

# a dry run in a scratch cell gives the row heights, and so the channel's place
scratch = layout.create_cell("scratch")
p_row, n_row = place_rows(scratch, 0.0, 0.0, 0.0)
n_top = max(device.gate_top for device, _ in n_row)
n_bottom = min(device.box.bottom for device, _ in n_row if device.diff.height() < CAP[0])
p_top = max(device.gate_top for device, _ in p_row)
unit_top = max(device.gate_top for device, nets in p_row if nets[1] == "istarve_p")
layout.delete_cell(scratch.cell_index())

tracks = p.Tracks(top, NETS, n_top + 0.3)
p_y = tracks.top + 0.45
inverter_y = tracks.y["out1"] + p.TRACK / 2 + CLEAR
p_row, n_row = place_rows(top, 0.0, p_y, inverter_y)
right = max(device.diff.right for device, _ in p_row + n_row)

bias_n = p.Tracks(top, ["istarve_n"], tracks.y["in"] - p.TRACK / 2)
bias_p = p.Tracks(top, ["istarve_p"], p_y + unit_top + 0.3)
decouple_p = p.Tracks(top, ["istarve_p"], tracks.y["in"] - p.TRACK / 2)
below = p.Tracks(top, BELOW, n_bottom - CLEAR - (len(BELOW) - 1) * p.TRACK_PITCH - p.TRACK)
vss = p.tap_row(top, 0.0, right, -0.91, kind="ptap")
vdd = p.tap_row(top, 0.0, right, p_y + p_top + 0.45, kind="ntap")

# The pfet units reach istarve_p upwards, so no gate strap runs beside a drain
# strap across the unit. The two istarve_p tracks are joined just left of the
# pfet row.
shared = dict({net: below for net in BELOW}, istarve_n=bias_n)
n_route = Route(tracks, dict(shared, istarve_p=decouple_p))
p_route = Route(tracks, dict(shared, istarve_p=bias_p))
for device, nets in n_row:
    p.hook_up(top, device, nets, n_route, vss, "vss")
for device, nets in p_row:
    p.hook_up(top, device, nets, p_route, vdd, "vdd")
link = min(device.diff.left for device, nets in p_row if nets[1] in ("vdd", "istarve_p")) - 0.25
decouple_p.connect("istarve_p", link, bias_p.y["istarve_p"])
bias_p.connect("istarve_p", link, decouple_p.y["istarve_p"])
# in and out1 take minimum-width met2 between their vias: less wiring on
# cmp_out and on out1, and less between them
spans = {}
for group in (tracks, bias_n, bias_p, below):
    spans.update(group.draw(narrow=("in", "out1")))
decouple_p.draw()

# one well over the pfet row, its tap and the lowered inverter pfets
p.rect(top, "nwell", -0.18, p_y - 0.18, right + 0.18, vdd.top + 0.18)
inverters = [device for device, nets in p_row if nets[1] in ("in", "out1", "fire")]
p.rect(top, "nwell", -0.18, min(d.diff.bottom for d in inverters) - 0.18,
       max(d.diff.right for d in inverters) + 0.18, p_y)

# in, fire and spike reach the left edge
for net in ("in", "fire", "spike"):
    span = spans[net]
    p.rect(top, "met2", -0.18, span.bottom, span.right, span.top)

# Straps from both rows that meet on one via leave zero-width joins in met1;
# merging drops them.
p.merge(top, "met1")

for net in ("in", "fire", "spike", "istarve_p", "istarve_n", "out1"):
    p.label(top, "met2", net, spans[net].center().x, spans[net].center().y)
p.label(top, "met1", "vdd", vdd.center().x, vdd.center().y)
p.label(top, "met1", "vss", vss.center().x, vss.center().y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "spike_driver.gds"))
