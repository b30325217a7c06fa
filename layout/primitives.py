"""Device primitives for sky130 block layouts, drawn with klayout.db in um."""

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# transistor geometry
SD = 0.29            # source/drain length, licon centred 0.06 from gate and diff end
ENDCAP = 0.13        # poly past diff
BAR_GAP = 0.17       # diff to gate contact bar
BAR = 0.33           # gate contact bar height
STRAP = 0.23         # met1 strap over one mcon column

# tracks and vias
TRACK = 0.3
TRACK_PITCH = 0.5
MET1_MIN = 0.14     # minimum met1 width
MET2_MIN = 0.14     # minimum met2 width
VIA1_PAD = (0.26, 0.32)

# via stack pads, each big enough for the cuts on both sides and for its area rule
STACK = ["li", "met1", "met2", "met3", "met4"]
STACK_CUT = {"met1": ("mcon", 0.17), "met2": ("via", 0.15), "met3": ("via2", 0.2), "met4": ("via3", 0.2)}
STACK_PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def new_layout():
    """An empty layout on a 1 nm database unit."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle on a named layer and return it as a DBox."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def label(cell, name, text, x, y):
    """Port label on the label purpose of a metal; (x, y) must lie on a drawn shape of that metal."""
    index = cell.layout().layer(*LABELS[name])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cut_row(count, size, space, start, end):
    """Centres of `count` cuts centred between start and end."""
    span = count * size + (count - 1) * space
    first = (start + end - span) / 2 + size / 2
    return [first + i * (size + space) for i in range(count)]


def cut_count(length, size, space):
    return max(1, int(math.floor((length + space) / (size + space) + 1e-9)))


def square(cell, name, x, y, size):
    half = size / 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


class Mos:
    """Terminal positions of a drawn transistor.

    sd holds the x centres of the source/drain straps from left to right (the
    kit's terminals alternate, so sd[0], sd[2] ... are one terminal), gates the
    x centres of the gate stubs. Straps leave upwards from sd_top and gate_top.
    """

    def __init__(self, diff, sd, gates, sd_top, gate_top, box):
        self.diff = diff
        self.sd = sd
        self.gates = gates
        self.sd_top = sd_top
        self.gate_top = gate_top
        self.box = box


def mos(cell, x, y, w, l, kind="nfet", fingers=1, lvt=False, sd=SD):
    """Draw an nfet or pfet with its diffusion lower left at (x, y), gates vertical.

    Every source/drain gets a licon column, li and an mcon column under a met1
    strap; the gates are joined by a poly bar above the diffusion with licons,
    an li bar and one met1 stub per finger. A pfet gets its own nwell margin,
    which the block joins to its tap's well. Under l = 0.5 um the sources and
    drains are widened, so that their straps clear the gate stubs and pads.
    """
    sd = max(sd, round(0.79 - l, 3))
    pitch = l + sd
    length = fingers * l + (fingers + 1) * sd
    diff = rect(cell, "diff", x, y, x + length, y + w)
    rect(cell, "nsdm" if kind == "nfet" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if kind == "pfet":
        rect(cell, "nwell", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    if lvt:
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)

    # gates and their contact bar
    gates = [x + sd + i * pitch + l / 2 for i in range(fingers)]
    bar_bottom = y + w + BAR_GAP
    bar_top = bar_bottom + BAR
    for gx in gates:
        rect(cell, "poly", gx - l / 2, y - ENDCAP, gx + l / 2, bar_top)
    bar_left = gates[0] - max(l, 0.33) / 2
    bar_right = gates[-1] + max(l, 0.33) / 2
    rect(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)

    licon_y = (bar_bottom + bar_top) / 2
    licons = []
    for gx in gates:
        count = cut_count(max(l, 0.33) - 0.1, 0.17, 0.17)
        licons += cut_row(count, 0.17, 0.17, gx - max(l, 0.33) / 2, gx + max(l, 0.33) / 2)
    for lx in licons:
        square(cell, "licon", lx, licon_y, 0.17)
    rect(cell, "npc", licons[0] - 0.185, licon_y - 0.185, licons[-1] + 0.185, licon_y + 0.185)
    rect(cell, "li", licons[0] - 0.165, licon_y - 0.125, licons[-1] + 0.165, licon_y + 0.125)
    for gx in gates:
        square(cell, "mcon", gx, licon_y, 0.17)
        rect(cell, "met1", gx - STRAP / 2, licon_y - 0.145, gx + STRAP / 2, licon_y + 0.145)
    gate_top = licon_y + 0.145

    # source and drain contacts
    centres = [x + sd / 2 + j * pitch for j in range(fingers + 1)]
    count = cut_count(w - 0.12, 0.17, 0.17)
    rows = cut_row(count, 0.17, 0.17, y, y + w)
    span_bottom, span_top = rows[0] - 0.085, rows[-1] + 0.085
    li_half = max(span_top - span_bottom + 0.16, 0.34) / 2
    li_mid = (span_bottom + span_top) / 2
    mcons = cut_row(cut_count(span_top - span_bottom, 0.17, 0.19), 0.17, 0.19, span_bottom, span_top)
    for cx in centres:
        for ry in rows:
            square(cell, "licon", cx, ry, 0.17)
        rect(cell, "li", cx - 0.085, li_mid - li_half, cx + 0.085, li_mid + li_half)
        for my in mcons:
            square(cell, "mcon", cx, my, 0.17)
        rect(cell, "met1", cx - STRAP / 2, mcons[0] - 0.145, cx + STRAP / 2, mcons[-1] + 0.145)
    sd_top = mcons[-1] + 0.145

    box = db.DBox(x, y - ENDCAP, x + length, gate_top)
    return Mos(diff, centres, gates, sd_top, gate_top, box)


def mos_flipped(cell, x, y, w, l, kind="nfet", fingers=1, lvt=False, sd=SD):
    """mos() mirrored about its diffusion's middle, so the gate bar lies below.

    Its straps start at their lower ends: sd_top and gate_top hold those ends
    plus 0.2, so that hook_up starts each strap 0.1 inside the metal.
    """
    scratch = cell.layout().create_cell("flipped")
    device = mos(scratch, x, y, w, l, kind=kind, fingers=fingers, lvt=lvt, sd=sd)
    middle = y + w / 2
    mirror = db.DTrans(db.DTrans.M0, db.DVector(0, 2 * middle))
    cell.insert(db.DCellInstArray(scratch.cell_index(), mirror)).flatten()
    cell.layout().delete_cell(scratch.cell_index())

    def mirrored(value):
        return 2 * middle - value

    box = db.DBox(x, mirrored(device.gate_top), device.box.right, mirrored(device.box.bottom))
    return Mos(device.diff, device.sd, device.gates, mirrored(device.sd_top) + 0.2,
               mirrored(device.gate_top) + 0.2, box)


def mos_row(cell, sizes, kind="nfet", gap=0.4, y=0.0):
    """Transistors left to right from x = 0, bottoms aligned at y.

    sizes holds (w, l) or (w, l, fingers) per device; returns the Mos list.
    """
    devices = []
    x = 0.0
    for size in sizes:
        w, l, fingers = (tuple(size) + (1,))[:3]
        device = mos(cell, x, y, w, l, kind=kind, fingers=fingers)
        devices.append(device)
        x = device.diff.right + gap
    return devices


def hook_up(cell, device, nets, tracks, rail, rail_net):
    """Strap every terminal of a device to its net's track, or to the rail.

    nets is (source, gate, drain); with fingers the straps alternate source
    and drain from the left.
    """
    source, gate, drain = nets
    terminals = [(x, source if j % 2 == 0 else drain, device.sd_top) for j, x in enumerate(device.sd)]
    terminals += [(x, gate, device.gate_top) for x in device.gates]
    for x, net, y in terminals:
        if net == rail_net:
            strap(cell, x, y - 0.1, rail.top)
        else:
            tracks.connect(net, x, y - 0.1)


def strap(cell, x, y1, y2, width=STRAP):
    """Vertical met1 strap."""
    return rect(cell, "met1", x - width / 2, y1, x + width / 2, y2)


def via1(cell, x, y):
    """One via between met1 and met2 with its pads."""
    square(cell, "via", x, y, 0.15)
    rect(cell, "met1", x - VIA1_PAD[0] / 2, y - VIA1_PAD[1] / 2, x + VIA1_PAD[0] / 2, y + VIA1_PAD[1] / 2)
    rect(cell, "met2", x - VIA1_PAD[1] / 2, y - VIA1_PAD[0] / 2, x + VIA1_PAD[1] / 2, y + VIA1_PAD[0] / 2)


class Tracks:
    """Horizontal met2 tracks, one per net, stacked upwards from y.

    connect() straps a terminal up or down to its net's track and drops a via;
    draw() then lays each track from its first to its last via.
    """

    def __init__(self, cell, nets, y, pitch=TRACK_PITCH):
        self.cell = cell
        self.y = {net: y + TRACK / 2 + i * pitch for i, net in enumerate(nets)}
        self.spans = {}
        self.vias = {}
        self.bottom = y
        self.top = y + (len(nets) - 1) * pitch + TRACK

    def connect(self, net, x, y_from):
        y = self.y[net]
        end = y + VIA1_PAD[1] / 2 if y_from < y else y - VIA1_PAD[1] / 2
        strap(self.cell, x, y_from, end)
        via1(self.cell, x, y)
        # neighbouring pads of one net would sit under the met1 spacing, so join them
        for other in self.vias.setdefault(net, []):
            if abs(other - x) < VIA1_PAD[0] + 0.14:
                rect(self.cell, "met1", other, y - VIA1_PAD[1] / 2, x, y + VIA1_PAD[1] / 2)
        self.vias[net].append(x)
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw(self, margin=0.25, narrow=()):
        """Lay the tracks; a net in narrow gets the minimum met2 width between its via pads."""
        boxes = {}
        for net, (low, high) in self.spans.items():
            y = self.y[net]
            width, end = (MET2_MIN, VIA1_PAD[1] / 2) if net in narrow else (TRACK, margin)
            boxes[net] = rect(self.cell, "met2", low - end, y - width / 2, high + end, y + width / 2)
        return boxes


def tap_row(cell, x1, x2, y, kind="ptap", height=0.41, rail=0.48):
    """Tap strip from x1 to x2 with its bottom at y, contacted up to a met1 rail.

    An ntap brings its own nwell margin; the block joins it to the devices' well.
    Returns the rail.
    """
    rect(cell, "tap", x1, y, x2, y + height)
    rect(cell, "psdm" if kind == "ptap" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + height + 0.125)
    if kind == "ntap":
        rect(cell, "nwell", x1 - 0.18, y - 0.18, x2 + 0.18, y + height + 0.18)
    mid = y + height / 2
    licons = cut_row(cut_count(x2 - x1 - 0.24, 0.17, 0.17), 0.17, 0.17, x1, x2)
    for lx in licons:
        square(cell, "licon", lx, mid, 0.17)
    rect(cell, "li", licons[0] - 0.165, y, licons[-1] + 0.165, y + height)
    mcons = cut_row(cut_count(licons[-1] - licons[0] + 0.17, 0.17, 0.19), 0.17, 0.19,
                    licons[0] - 0.085, licons[-1] + 0.085)
    for mx in mcons:
        square(cell, "mcon", mx, mid, 0.17)
    return rect(cell, "met1", x1, mid - rail / 2, x2, mid + rail / 2)


def via_stack(cell, x, y, bottom="li", top="met4"):
    """Cuts and pads from one conductor up to another, centred at (x, y)."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for name in levels:
        square(cell, name, x, y, STACK_PAD[name])
    for name in levels[1:]:
        cut, size = STACK_CUT[name]
        square(cell, cut, x, y, size)


def mim_unit(cell, x, y, side):
    """One sky130_fd_pr__cap_mim_m3_1, capm lower left at (x, y).

    The bottom plate is met3 0.14 around capm, the top plate met4 0.1 inside it,
    joined by via3 on a 0.4 um pitch kept 0.205 inside capm. Returns the capm,
    bottom and top plate boxes.
    """
    capm = rect(cell, "capm", x, y, x + side, y + side)
    bottom = rect(cell, "met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    top = rect(cell, "met4", x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)
    count = cut_count(side - 0.41, 0.2, 0.2)
    for cx in cut_row(count, 0.2, 0.2, x, x + side):
        for cy in cut_row(count, 0.2, 0.2, y, y + side):
            square(cell, "via3", cx, cy, 0.2)
    return {"capm": capm, "bottom": bottom, "top": top}


# MIM arrays: a capm gap that keeps each plate's via tab 1.34 um from the next capm (Magic capm.11)
MIM_GAP = 1.9
SLOT = 0.5


def mim_array(cell, rows, side, x, y, gap=MIM_GAP):
    """MIM units on a grid from (x, y), rows listed bottom up, each site naming its bottom-plate net.

    Top plates are joined to their neighbours on met4 as mem. A site named
    None is a dummy, whose top plate is tied down to its own bottom plate on
    vss. Every bottom plate leaves through a tab below its unit, stacked down
    to met1 at its own x in the column (one slot per row). Returns the mem top
    plates and (net, x, y) for each bottom plate's met1 pad.
    """
    pitch = side + gap
    count = len(rows)
    tops, drops = {}, []
    for r, row in enumerate(rows):
        for c, net in enumerate(row):
            left, bottom = x + c * pitch, y + r * pitch
            unit = mim_unit(cell, left, bottom, side)
            offset = (r - (count - 1) / 2) * SLOT
            drop_x = left + side / 2 + offset
            via_stack(cell, drop_x, bottom - 0.25, "met1", "met3")
            if net is None:
                tie_x = drop_x + (0.45 if offset <= 0 else -0.45)
                via_stack(cell, tie_x, bottom - 0.25, "met3", "met4")
                rect(cell, "met3", drop_x, bottom - 0.5, tie_x, bottom)
                rect(cell, "met4", tie_x - 0.25, bottom - 0.25, tie_x + 0.25, bottom + 0.3)
                net = "vss"
            else:
                tops[r, c] = unit["top"]
            drops.append((net, drop_x, bottom - 0.25))

    # mem between neighbouring top plates
    strap = min(1.0, side - 0.2)
    for (r, c), top in tops.items():
        if (r, c + 1) in tops:
            mid = top.center().y
            rect(cell, "met4", top.right, mid - strap / 2, tops[r, c + 1].left, mid + strap / 2)
        if (r + 1, c) in tops:
            mid = top.center().x
            rect(cell, "met4", mid - strap / 2, top.top, mid + strap / 2, tops[r + 1, c].bottom)
    return tops, drops


def merge(cell, *names):
    """Merge each named layer in place, dropping zero-width joins and double-drawn straps."""
    for name in names:
        index = layer(cell, name)
        region = db.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def finish(cell):
    """Merge wells, implants and npc, closing gaps under their spacing rules.

    Implant gaps are closed before the other implant is cut away, so that a
    closed nsdm gap can never cover a p-tap.
    """
    def closed(name, gap):
        index = layer(cell, name)
        grow = int(round(gap / 2 / cell.layout().dbu))
        region = db.Region(cell.shapes(index)).merged().sized(grow).sized(-grow)
        cell.shapes(index).clear()
        return index, region

    nwell_index, nwell = closed("nwell", 1.27)
    psdm_index, psdm = closed("psdm", 0.38)
    nsdm_index, nsdm = closed("nsdm", 0.38)
    lvtn_index, lvtn = closed("lvtn", 0.38)
    npc_index, npc = closed("npc", 0.27)
    nsdm -= psdm
    for index, region in ((nwell_index, nwell), (psdm_index, psdm), (nsdm_index, nsdm),
                          (lvtn_index, lvtn), (npc_index, npc)):
        cell.shapes(index).insert(region)


def write(layout, cell, path):
    finish(cell)
    layout.write(path)
