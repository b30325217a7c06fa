"""Comparator: input pair over the nfets over the bias row, with a channel between each pair of rows."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

# Every fF on out delays the decision by about 2 mV and every fF on stage1 by
# about 1 mV (ramp bench of signoff/comparator.toml, tt, extracted, with the
# capacitors of one net taken out at a time), and a strap crossing a track
# costs about 0.07 fF. So the gain device stands in
# the nfet row between the pair's mem halves above and the loads below: its
# gate reaches stage1 in the upper channel and its drain reaches out in the
# lower one, and few other tracks run where those two nets do.

# The input pair is one diffusion of 0.7/2 halves, each gate contacted on its
# own. Twelve vthr halves against six mem halves share their centroid: offset
# (o) and upper (u) halves stand symmetrically about the mem (m) halves in the
# middle, which keeps the three stage1 drains within 10 um. Neighbouring
# halves of one group share a drain, so the row starts and ends on tail. The
# dummies at the ends stand on their own diffusion with every terminal on
# tail.
PAIR = (0.7, 2.0)
PAIR_GATES = "oouuoommmmmmoouuoo"
GATE_NET = {"o": "vthr", "u": "vthr", "m": "mem"}
DRAIN_NET = {"o": "offset", "u": "upper", "m": "stage1"}

# Bias row, flipped so that its gate bars face the vdd rail: name, (w, l),
# strap nets and gate net. The reference sits between its tail copies. The
# three loads are one diffusion under one gate bar, which is contacted past
# the diffusion's right end and joined on met2 under the row to the gate of
# the delay source, so that no icmp strap or track comes near out.
UNIT = (0.5, 4.0)
DUMMY_P = ("dummy", UNIT, ("vdd", "vdd"), "vdd")
BIAS_ROW = [
    DUMMY_P,
    ("tail0", UNIT, ("vdd", "tail"), "icmp"),
    ("tail1", UNIT, ("vdd", "tail"), "icmp"),
    ("ref", UNIT, ("vdd", "icmp"), "icmp"),
    ("tail2", UNIT, ("tail", "vdd"), "icmp"),
    ("tail3", UNIT, ("tail", "vdd"), "icmp"),
    ("startup_cap", (1.0, 4.0), ("vdd", "vdd", "vdd", "vdd"), "startup"),
    ("delay_source", UNIT, ("vdd", "delay_up"), "icmp"),
    ("delay_p", (0.42, 0.15), ("delay_up", "offset_on"), "out"),
    ("loads", UNIT, ("out", "vdd", "out", "vdd"), None),
    DUMMY_P,
]
BAR_END = 0.6        # poly of the loads' bar past their diffusion
BAR_GAP_AFTER = 1.0  # room for its contact before the dummy

# nfets left to right: name, (w, l, lvt), strap nets and gate net. The mirror
# is split as A B | ... | B A about the devices on stage1 and out, between
# dummies on vss. A tap is a p-tap strapped up to vss.
MIRROR = (1.0, 4.0, True)
DUMMY_N = ("dummy", MIRROR, ("vss", "vss"), "vss")
TAP = ("tap", None, ("vss",), None)
NFETS = [
    TAP,
    ("delay_cap", (0.42, 0.5, False), ("vss", "vss"), "offset_on"),
    ("delay_sink", (0.42, 2.0, True), ("vss", "delay_down"), "diode"),
    ("offset", (0.42, 0.15, False), ("diode", "offset"), "offset_on"),
    ("shift", (0.42, 2.0, True), ("diode", "upper"), "upper"),
    ("release_high", (0.42, 0.15, False), ("vss", "startup"), "upper"),
    TAP,
    DUMMY_N,
    ("mirror_left", MIRROR, ("diode", "vss", "stage1"), "diode"),
    ("hold", (1.0, 0.5, True), ("diode", "stage1"), "stage1"),
    ("clamp_up", (0.42, 1.0, False), ("vss", "stage1"), "stage1"),
    ("clamp_down", (0.42, 1.0, False), ("tail", "stage1"), "upper"),
    ("release_low", (0.42, 0.15, True), ("startup", "vss"), "stage1"),
    TAP,
    ("delay_n", (0.42, 0.15, False), ("offset_on", "delay_down"), "out"),
    ("startup_hold", (0.42, 0.15, True), ("vss", "out"), "startup"),
    ("gain", (0.5, 0.5, True), ("out", "vss"), "stage1"),
    ("mirror_right", MIRROR, ("stage1", "vss", "diode"), "diode"),
    DUMMY_N,
    TAP,
]
OUT_DEVICES = ("delay_n", "startup_hold", "gain")

# Channels, each listed from the nfets outwards. Every track taken out of the
# lower channel shortens the six straps on out by 0.5 um in all, so the lower
# channel has no empty track. out runs between tail, which ends left of out's
# span, and the quiet icmp; offset_on, which the delay inverter switches, lies
# outermost. Of the orders tried (one or two swaps of neighbours) this one puts
# the least wiring on cmp_out in the flat extraction of the neuron: 4.89 fF
# against 5.05 fF with offset_on beside out. out's track is of minimum width
# between its vias. delay_up joins its two neighbouring bias straps without a
# track. The nfets reach the upper channel for its nets and the lower one for
# all others. A strap of an nfet must keep clear of a strap from the other row
# that reaches a track at or nearer to the nfets, which NFET_CLEAR enforces by
# moving the nfet right.
UPPER = ["stage1", "", "", "upper", "offset", "diode"]
LOWER = ["vss", "startup", "delay_down", "tail", "out", "icmp", "offset_on"]
GATES = ["mem", "vthr"]
NFET_CLEAR = 0.4

GAP = 0.4
UNIT_GAP = 0.27
CLEAR = 0.32
TAP_SIDE = 0.6


def chain(cell, x, y, w, l, count, flipped=False, lvt=False, kind="pfet"):
    """count gates on one diffusion from x, each contacted on its own; returns (strap x, gate x, device)."""
    draw = p.mos_flipped if flipped else p.mos
    straps, gates = set(), []
    for i in range(count):
        device = draw(cell, x + i * (l + p.SD), y, w, l, kind=kind, lvt=lvt)
        gates.append(device.gates[0])
        straps |= {p.snap(sx) for sx in device.sd}
    return sorted(straps), gates, device


def terminals(straps, strap_nets, gates, gate_net, device):
    found = [(x, net, device.sd_top) for x, net in zip(straps, strap_nets)]
    return found + [(x, gate_net, device.gate_top) for x in gates]


def bias_row(cell, x, top):
    """The bias row from x, flipped, with its diffusions' tops at top; returns its terminals and device boxes."""
    found, boxes = [], []
    for name, (w, l), strap_nets, gate_net in BIAS_ROW:
        count = len(strap_nets) - 1
        if name == "loads":
            device = p.mos_flipped(cell, x, top - w, w, l, kind="pfet", fingers=count)
            found += terminals(device.sd, strap_nets, [], gate_net, device)
            for gx in device.gates:
                p.square(cell, "met1", gx, pad_y_of(device), 0.29)
            pad_x, pad_y = bar_contact(cell, device)
            p.via1(cell, pad_x, pad_y)
            p.via1(cell, source_gate, pad_y)
            p.rect(cell, "met2", source_gate - 0.16, pad_y - 0.15, pad_x + 0.16, pad_y + 0.15)
            boxes.append(device.box)
            x = device.diff.right + BAR_GAP_AFTER
            continue
        straps, gates, device = chain(cell, x, top - w, w, l, count, flipped=True)
        if name == "delay_source":
            source_gate = gates[0]
        found += terminals(straps, strap_nets, gates, gate_net, device)
        boxes.append(device.box)
        x = device.diff.right + UNIT_GAP
    return found, boxes


def pad_y_of(device):
    """Height of a flipped device's gate contacts."""
    return device.diff.bottom - p.BAR_GAP - p.BAR / 2


def bar_contact(cell, device):
    """Contact a flipped device's gate bar past its diffusion's right end; returns the contact's centre."""
    middle = pad_y_of(device)
    bar_bottom = middle - p.BAR / 2
    right = device.diff.right + BAR_END
    cx = right - 0.165
    p.rect(cell, "poly", device.gates[-1], bar_bottom, right, bar_bottom + p.BAR)
    p.square(cell, "licon", cx, middle, 0.17)
    p.rect(cell, "npc", cx - 0.185, middle - 0.185, cx + 0.185, middle + 0.185)
    p.rect(cell, "li", cx - 0.165, middle - 0.125, cx + 0.165, middle + 0.125)
    p.square(cell, "mcon", cx, middle, 0.17)
    p.rect(cell, "met1", cx - p.STRAP / 2, middle - 0.145, cx + p.STRAP / 2, middle + 0.145)
    return cx, middle


def pair_row(cell, x, y):
    """Dummy, the pair's halves on one diffusion, dummy, diffusion from y up; returns the terminals and the right end."""
    w, l = PAIR
    straps, gates, dummy = chain(cell, x, y, w, l, 1, lvt=True)
    found = terminals(straps, ["tail", "tail"], gates, "tail", dummy)
    straps, gates, device = chain(cell, dummy.diff.right + UNIT_GAP, y, w, l, len(PAIR_GATES), lvt=True)
    found += [(gx, GATE_NET[kind], device.gate_top) for gx, kind in zip(gates, PAIR_GATES)]
    for k, sx in enumerate(straps):
        net = DRAIN_NET[PAIR_GATES[k]] if k % 2 else "tail"
        found.append((sx, net, device.sd_top))
    straps, gates, dummy = chain(cell, device.diff.right + UNIT_GAP, y, w, l, 1, lvt=True)
    found += terminals(straps, ["tail", "tail"], gates, "tail", dummy)
    return found, dummy.diff.right


def draw_nfet(cell, x, spec):
    """One entry of NFETS with its diffusion from y = 0 up; returns its terminals and right end."""
    name, size, strap_nets, gate_net = spec
    if size is None:
        rail = p.tap_row(cell, x, x + TAP_SIDE, 0.0, kind="ptap", height=TAP_SIDE)
        return [(x + TAP_SIDE / 2, "vss", rail.top)], x + TAP_SIDE
    w, l, lvt = size
    straps, gates, device = chain(cell, x, 0.0, w, l, len(strap_nets) - 1, lvt=lvt, kind="nfet")
    return terminals(straps, strap_nets, gates, gate_net, device), device.diff.right


def clashes(found, others):
    """True if an nfet strap runs beside a strap of another net from the other row."""
    for x, net, _ in found:
        for index, straps in others:
            if net not in index:
                continue
            for other_x, other_net, _ in straps:
                if other_net != net and index[other_net] <= index[net] and abs(x - other_x) < NFET_CLEAR:
                    return True
    return False


def nfet_row(cell, x, others):
    """Place the nfets left to right, each moved right until it clears the other rows' straps.

    Returns each device's terminals by name and number, and the right end.
    """
    placed = {}
    scratch = cell.layout().create_cell("trial")
    for number, spec in enumerate(NFETS):
        while True:
            found, _ = draw_nfet(scratch, x, spec)
            scratch.clear()
            if not clashes(found, others):
                break
            x += 0.05
        placed[spec[0], number], right = draw_nfet(cell, x, spec)
        x = right + GAP
    cell.layout().delete_cell(scratch.cell_index())
    return placed, x - GAP


def attach(cell, found, route, rail, rail_net):
    """Strap each terminal to its track, or to the rail; route maps a net to its Tracks.

    A strap that lands beside a via of its net from the other row joins that
    via's pad instead of taking a via of its own, which would merge with it.
    """
    for x, net, y in found:
        if net == rail_net:
            p.strap(cell, x, y - 0.1, rail.top if rail.center().y > y else rail.bottom)
            continue
        tracks = route[net]
        near = [other for other in tracks.vias.get(net, []) if 0 < abs(other - x) < 0.3]
        if near:
            track_y = tracks.y[net]
            p.strap(cell, x, y - 0.1, track_y)
            p.rect(cell, "met1", min(x, near[0]) - p.STRAP / 2, track_y - 0.16, max(x, near[0]) + p.STRAP / 2, track_y + 0.16)
        else:
            tracks.connect(net, x, y - 0.1)


def centre(found, net):
    xs = [x for x, name, _ in found if name == net]
    return (min(xs) + max(xs)) / 2


def nets_of(tracks):
    return {net: tracks for net in tracks.y if net}


layout = p.new_layout()
top = layout.create_cell("comparator")

# Heights from the bottom: vdd rail, bias row, lower channel, nfets, upper
# channel, pair, gate tracks, tail rail. The nfets' diffusions start at 0.
scratch = layout.create_cell("scratch")
nfet_tops = [draw_nfet(scratch, 0.0, spec)[0] for spec in NFETS]
nfet_top = max(y for found in nfet_tops for _, _, y in found)
bias_found, bias_boxes = bias_row(scratch, 0.0, 0.0)
bias_bottom = min(box.bottom for box in bias_boxes)
layout.delete_cell(scratch.cell_index())
column = centre(bias_found, "out")
out_left = min(x for x, net, _ in bias_found if net == "out")

lower_top = -p.ENDCAP - CLEAR
lower = p.Tracks(top, list(reversed(LOWER)), lower_top - (len(LOWER) - 1) * p.TRACK_PITCH - p.TRACK)
upper = p.Tracks(top, UPPER, nfet_top + 0.3)
pair_y = upper.top + CLEAR + p.ENDCAP
pair_gate_top = pair_y + PAIR[0] + p.BAR_GAP + p.BAR / 2 + 0.145
gate_tracks = p.Tracks(top, GATES, pair_gate_top + 0.3)
tail_tap = gate_tracks.top + 0.45
bias_top = lower.bottom - 0.45
route = dict(nets_of(lower), **nets_of(upper), **nets_of(gate_tracks))

# pair centred over out in the bias row
pair_width = (len(PAIR_GATES) + 2) * (PAIR[1] + p.SD) + 2 * (p.SD + UNIT_GAP)
pair_x = p.snap(column - pair_width / 2)
pair_found, pair_right = pair_row(top, pair_x, pair_y)
tail_rail = p.tap_row(top, pair_x, pair_right, tail_tap, kind="ntap")
p.rect(top, "nwell", pair_x - 0.18, pair_y - 0.18, pair_right + 0.18, tail_tap + 0.41 + 0.18)
attach(top, pair_found, route, tail_rail, "tail")

# bias row under the lower channel
bias_found, bias_boxes = bias_row(top, 0.0, bias_top)
bias_right = bias_boxes[-1].right
jumper = sorted((x, y) for x, net, y in bias_found if net == "delay_up")
p.rect(top, "met1", jumper[0][0] - p.STRAP / 2, bias_top - 0.34, jumper[-1][0] + p.STRAP / 2, bias_top - 0.12)
bias_found = [t for t in bias_found if t[1] != "delay_up"]
vdd = p.tap_row(top, 0.0, bias_right, bias_top + bias_bottom - 0.45 - 0.41, kind="ntap")
p.rect(top, "nwell", -0.18, vdd.bottom - 0.18, bias_right + 0.18, bias_top + 0.18)
attach(top, bias_found, route, vdd, "vdd")

# nfets, moved so that their first out terminal stands over the bias row's
upper_index = {net: i for i, net in enumerate(UPPER) if net}
lower_index = {net: i for i, net in enumerate(LOWER) if net}
others = [(upper_index, [t for t in pair_found if t[1] in upper_index]),
          (lower_index, [t for t in bias_found if t[1] in lower_index])]
start = pair_x
for _ in range(2):
    trial = layout.create_cell("trial_row")
    placed, _ = nfet_row(trial, start, others)
    out_found = [x for (name, _), found in placed.items() if name in OUT_DEVICES for x, net, _ in found if net == "out"]
    start += out_left - min(out_found)
    layout.delete_cell(trial.cell_index())
nfets, nfet_right = nfet_row(top, start, others)
for found in nfets.values():
    attach(top, found, route, None, None)

# tail up to the tail rail on met3, left of stage1
low, high = lower.spans["tail"]
stage1_low = upper.spans["stage1"][0]
tail_x = max(pair_x + 1.0, min(high, stage1_low - 1.0))
if tail_x > high:
    lower.spans["tail"] = (low, tail_x)
p.via_stack(top, tail_x, lower.y["tail"], "met2", "met3")
p.via_stack(top, tail_x, tail_rail.center().y, "met1", "met3")
p.rect(top, "met3", tail_x - 0.15, lower.y["tail"], tail_x + 0.15, tail_rail.center().y)

spans = {}
for tracks in (lower, upper, gate_tracks):
    spans.update(tracks.draw(narrow=("out",)))

# Straps of one net that meet on one via leave zero-width joins in met1, and
# neighbouring halves draw their shared straps twice; merging cleans both.
p.merge(top, "met1", "li", "licon", "mcon", "poly", "diff")

for net in ("mem", "vthr", "out", "icmp", "vss"):
    p.label(top, "met2", net, spans[net].center().x, spans[net].center().y)
p.label(top, "met1", "vdd", vdd.center().x, vdd.center().y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
p.write(layout, top, os.path.join(root, "build", "gds", "comparator.gds"))

