"""Whole neuron: the eight block cells from build/gds, placed and joined by straight wires."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives as p

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

R0, R90, R270 = 0, 1, 3
MEM_WIDTH = 0.4
FIRE_WIDTH = 0.3


class Block:
    """One placed block cell, with its port labels moved into the top cell's frame."""

    def __init__(self, top, name, rotation, mirror, x, y, bottom=None):
        """Origin at (x, y); with bottom given, y is chosen so that the placed cell's lower edge lies there."""
        source = db.Layout()
        source.read(os.path.join(GDS, name + ".gds"))
        cell = top.layout().create_cell(name)
        cell.copy_tree(source.top_cell())
        if bottom is not None:
            y = bottom - cell.dbbox().transformed(db.DTrans(rotation, mirror, 0, 0)).bottom
        self.trans = db.DTrans(rotation, mirror, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = cell.dbbox().transformed(self.trans)
        self.ports = {}
        for index in source.layer_indexes():
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    self.ports[text.string] = self.trans * db.DPoint(text.x, text.y)

    def at(self, x, y):
        """A point given in the block's own frame."""
        return self.trans * db.DPoint(x, y)


def hline(cell, name, x1, x2, y, width):
    return p.rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vline(cell, name, x, y1, y2, width):
    return p.rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def pin(cell, name, text, point):
    """Port label with a small pad of its metal under it, on a shape of that net."""
    p.square(cell, name, point.x, point.y, 0.2)
    p.label(cell, name, text, point.x, point.y)


layout = p.new_layout()
top = layout.create_cell("neuron")

# floorplan
# The driver stands on end so that its input stub meets the comparator's out
# strap from below. The feedback array is flipped so that its switches face fire.
comparator_x = 4.0
column_top = 87.93
comparator_bottom = column_top + 0.4
comparator = Block(top, "comparator", R0, False, comparator_x, None, bottom=comparator_bottom)
out_x = comparator.at(57.805, 0).x
driver = Block(top, "spike_driver", R270, False, out_x - 5.93, column_top - 0.18)

trunk_x = comparator_x + 41.5
reset_top = comparator_bottom - 0.6
reset = Block(top, "reset_sink", R0, False, trunk_x - 39.5, reset_top - 7.565)
leak = Block(top, "leak_sink", R0, False, trunk_x - 27.395, reset.box.bottom - 1.0 - 5.565)
column_gap = leak.box.bottom - 6.235
feedback = Block(top, "feedback_array", R0, True, 53.0 - 36.38, column_gap - 1.4 - 1.09)

# input path, right of the driver
steering = Block(top, "input_steering", R90, False, 81.975, 63.5)
synapse = Block(top, "synapse_mirror", R90, False, 78.0, 40.0)
membrane = Block(top, "membrane_array", R0, False, 0.125, feedback.box.bottom - 1.2 - 29.29)

# cmp_out
comparator_vdd_y = comparator.ports["vdd"].y
strap_bottom = comparator_vdd_y + 1.74
via_y = comparator_vdd_y + 0.735
vline(top, "met1", out_x, via_y - 0.16, strap_bottom + 0.1, p.MET1_MIN)
p.via1(top, out_x, via_y)
stub_top = driver.at(-0.18, 5.93).y
vline(top, "met2", out_x, stub_top - 0.3, via_y, p.MET2_MIN)

# The driver's well meets the comparator's across the gap, which keeps the
# driver's nfets 0.34 from it.
well_left = driver.at(0, 7.22).x
p.rect(top, "nwell", well_left, stub_top, driver.box.right, comparator_bottom + 0.1)

# fire
fire_y = reset.at(0, 5.93).y
driver_fire_x = driver.at(0, 3.98).x
reset_fire_x = reset.at(46.8, 0).x
p.via_stack(top, driver_fire_x, fire_y, "met2", "met3")
p.via_stack(top, reset_fire_x, fire_y, "met2", "met3")
hline(top, "met3", reset_fire_x, driver_fire_x, fire_y, FIRE_WIDTH)
lane_x = (reset.box.right + driver.box.left) / 2
feedback_fire = feedback.at(28.6, 1.35)
vline(top, "met3", lane_x, feedback_fire.y, fire_y, FIRE_WIDTH)
hline(top, "met3", feedback_fire.x, lane_x + FIRE_WIDTH / 2, feedback_fire.y, FIRE_WIDTH)
p.via_stack(top, feedback_fire.x, feedback_fire.y, "met2", "met3")

# mem on met4
# Each array is entered between two dummies of its left column.
mem_track = comparator.at(47.45, 6.66)
p.via_stack(top, mem_track.x, mem_track.y, "met2", "met4")
hline(top, "met4", trunk_x - MEM_WIDTH / 2, mem_track.x, mem_track.y, MEM_WIDTH)
reset_mem = reset.at(41.5, 6.43)
p.via_stack(top, reset_mem.x, reset_mem.y, "met2", "met4")
hline(top, "met4", trunk_x, reset_mem.x, reset_mem.y, MEM_WIDTH)
point = leak.ports["mem"]
p.via_stack(top, point.x, point.y, "met2", "met4")
turn_y = (column_gap + feedback.box.top) / 2
vline(top, "met4", trunk_x, turn_y - MEM_WIDTH / 2, mem_track.y, MEM_WIDTH)
mem_lane_x = membrane.at(8.5, 0).x
hline(top, "met4", mem_lane_x - MEM_WIDTH / 2, trunk_x + MEM_WIDTH / 2, turn_y, MEM_WIDTH)
membrane_entry = membrane.at(16.8, 19.98)
vline(top, "met4", mem_lane_x, membrane_entry.y - MEM_WIDTH / 2, turn_y, MEM_WIDTH)
hline(top, "met4", mem_lane_x, membrane_entry.x, membrane_entry.y, MEM_WIDTH)
feedback_entry = feedback.at(12.6, 19.33)
hline(top, "met4", mem_lane_x, feedback_entry.x, feedback_entry.y, MEM_WIDTH)

# vdd
driver_vdd_x = driver.at(0, 15.665).x
vline(top, "met1", driver_vdd_x, driver.box.top - 1.0, comparator_vdd_y, 0.4)
vdd_x = comparator.at(38.5, 0).x
feedback_vdd_y = feedback.at(0, -0.705).y
vline(top, "met3", vdd_x, feedback_vdd_y, comparator_vdd_y, 0.4)
for y in (comparator_vdd_y, feedback_vdd_y):
    p.via_stack(top, vdd_x, y, "met1", "met3")

# vss
driver_vss_x = driver.at(0, -0.705).x
vss_x = comparator.at(20.0, 0).x
comparator_vss_y = comparator.at(0, -0.6).y
reset_vss_y = reset.at(0, 7.235).y
p.via_stack(top, vss_x, comparator_vss_y, "met2", "met3")
p.via_stack(top, vss_x, reset_vss_y, "met1", "met3")
vline(top, "met3", vss_x, reset_vss_y, comparator_vss_y, 0.4)
for block, y in ((reset, 7.235), (leak, 5.235)):
    rail_y = block.at(0, y).y
    hline(top, "met1", block.box.right - 1.0, driver_vss_x, rail_y, 0.48)
membrane_vss = membrane.at(52.2, 5.35)
hline(top, "met2", membrane_vss.x, driver_vss_x + 0.2, membrane_vss.y, 0.3)
p.via1(top, driver_vss_x, membrane_vss.y)
ring = feedback.at(33.72, 14.6)
p.rect(top, "met3", ring.x - 0.3, ring.y - 0.25, ring.x + 0.9, ring.y + 0.25)
p.via_stack(top, ring.x + 0.65, ring.y, "met2", "met3")
hline(top, "met2", ring.x + 0.65, driver_vss_x + 0.2, ring.y, 0.3)
p.via1(top, driver_vss_x, ring.y)

# input path supplies
for block, y in ((steering, 80.0), (synapse, 50.0)):
    hline(top, "met1", driver_vdd_x, block.ports["vdd"].x, y, 0.4)
steering_vss_x = steering.at(0, -1.095).x
p.via_stack(top, driver_vss_x, 64.0, "met1", "met3")
p.via_stack(top, steering_vss_x, 64.0, "met1", "met3")
hline(top, "met3", driver_vss_x, steering_vss_x, 64.0, 0.4)

# synapse_out: up on met2 beside the steering block, across on met3
synapse_out = synapse.at(19.395, 3.43)
steering_source = steering.ports["source"]
vline(top, "met2", synapse_out.x, synapse_out.y, steering_source.y, 0.3)
p.via_stack(top, synapse_out.x, steering_source.y, "met2", "met3")
p.via_stack(top, steering_source.x, steering_source.y, "met2", "met3")
hline(top, "met3", synapse_out.x, steering_source.x, steering_source.y, 0.3)

# mem, decided_bar and istarve_p to the steering block on met4
steering_mem = steering.ports["mem"]
hline(top, "met4", trunk_x, steering_mem.x, steering_mem.y, MEM_WIDTH)
p.via_stack(top, steering_mem.x, steering_mem.y, "met2", "met4")
out1 = driver.at(6.0, 6.43)
decided_bar = steering.ports["decided_bar"]
p.via_stack(top, out1.x, out1.y, "met2", "met4")
p.via_stack(top, decided_bar.x, decided_bar.y, "met2", "met4")
hline(top, "met4", out1.x, decided_bar.x + 0.15, out1.y, 0.3)
vline(top, "met4", decided_bar.x, decided_bar.y, out1.y, 0.3)
bias = driver.at(10.45, 10.88)
steering_bias = steering.at(17.1, 7.35)
p.via_stack(top, bias.x, bias.y, "met2", "met4")
p.via_stack(top, steering_bias.x, steering_bias.y, "met2", "met4")
hline(top, "met4", bias.x, steering_bias.x, bias.y, 0.3)
vline(top, "met4", steering_bias.x, bias.y - 0.15, steering_bias.y, 0.3)

# ports, and the two internal nets that benches probe
pin(top, "met1", "vdd", db.DPoint(comparator.at(30.0, 0).x, comparator_vdd_y))
pin(top, "met1", "vss", db.DPoint(driver_vss_x, driver.box.center().y))
pin(top, "met2", "vthr", comparator.ports["vthr"])
pin(top, "met2", "icmp", comparator.ports["icmp"])
pin(top, "met2", "isyn", synapse.ports["isyn"])
pin(top, "met2", "steer", steering.ports["steer"])
pin(top, "met2", "ileak", leak.ports["ileak"])
pin(top, "met2", "ireset", reset.ports["ireset"])
pin(top, "met2", "istarve_p", driver.ports["istarve_p"])
pin(top, "met2", "istarve_n", driver.ports["istarve_n"])
for bit in range(4):
    pin(top, "met2", f"cm{bit}", membrane.ports[f"cm{bit}"])
    pin(top, "met2", f"cf{bit}", feedback.ports[f"cf{bit}"])
pin(top, "met2", "spike", driver.at(0.0, 3.48))
pin(top, "met4", "mem", db.DPoint(trunk_x, (leak.box.bottom + synapse.box.top) / 2))
pin(top, "met2", "cmp_out", db.DPoint(out_x, (stub_top + comparator_bottom) / 2))
pin(top, "met3", "fire", db.DPoint(lane_x, fire_y - 3.0))

layout.write(os.path.join(GDS, "neuron.gds"))
print("neuron", top.dbbox(), "area %.0f um2" % top.dbbox().area())
