import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices
from devices import guard_ring, label, via_stack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

# floorplan, um; channel a lies right of the axis x = 0 and channel b is its mirror image
REF_X = -24.0
AMP_X = 35.5
SQIN_X, SQIN_Y = AMP_X + 44.5, -48.0
SQBUF_X, SQBUF_Y = SQIN_X + 46.5, SQIN_Y - 13.0
DROPS = {"settle": AMP_X - 4.0, "vbn": AMP_X - 3.0, "vbp": AMP_X - 2.0}
FILTERS = {"vbn": (AMP_X + 2.5, 133.5), "vbp": (AMP_X + 5.5, 135.7)}  # near end and row of each bar
FILTER_LENGTH = 250
XIN_FOOT = 12.615  # bottom of the amplifier's xin lane, in its own coordinates
RING_CLEARANCE = 1.5
WIRE = 0.4
TRUNK_BASE = 137.5
TRUNK_SPACE = 1.0
REF_VDD_TOP = 136.5
EN_BUS = (-84.0, -83.4)
BOTTOM = -85.0
ISOLATION = (81, 53)
PORTS = {
    "a": {"xin": "xin_a", "xout": "xout_a", "clk": "clk_a", "vdd": "vdd_a", "vss": "vss_a"},
    "b": {"xin": "xin_b", "xout": "xout_b", "clk": "clk_b", "vdd": "vdd_b", "vss": "vss_b"},
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lazosc_pair")


def span(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def read(name):
    """Reads a drawn cell and the pin box under each of its labels."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    layout.read(os.path.join(GDS, name + ".gds"), options)
    cell = layout.cell(name)
    pins = {}
    for metal in devices.METALS[1:]:
        number, _ = devices.LAYERS[metal]
        boxes = [shape.dbox for shape in cell.shapes(layout.layer(number, devices.PIN_DATATYPE)).each()]
        for shape in cell.shapes(layout.layer(number, devices.LABEL_DATATYPE)).each():
            text = shape.dtext
            pins[text.string] = next(b for b in boxes if b.contains(db.DPoint(text.x, text.y)))
    return cell, pins


CELLS = {name: read(name) for name in ("lazosc_ref", "lazosc_amp", "lazosc_sqin", "lazosc_sqbuf")}


class Side:
    """Draws in channel a's coordinates; flip turns every shape over to channel b's side."""

    def __init__(self, flip):
        self.flip = flip

    def place(self, name, x, y):
        cell, pins = CELLS[name]
        local = db.DCplxTrans(1.0, 0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(self.flip) * local))
        return {pin: local * box for pin, box in pins.items()}, local * cell.dbbox()

    def device(self, device, x, y, rotation):
        local = db.DCplxTrans(1.0, rotation, False, x, y)
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DCplxTrans(self.flip) * local))
        return {pin: local * boxes[0][1] for pin, boxes in device.pins.items()}

    def rect(self, metal, box):
        top.shapes(devices.layer(layout, metal)).insert(self.flip * box)
        return box

    def stack(self, bottom, upper, box):
        return self.flip * via_stack(top, bottom, upper, self.flip * box)

    def label(self, metal, text, box):
        label(top, metal, text, self.flip * box)


centre = Side(db.DTrans())
ref, ref_box = centre.place("lazosc_ref", REF_X, 0.0)

# bias risers above the reference; each line's trunk to channel a runs higher than its trunk to
# channel b by the riser's offset from the axis, which makes both paths from the reference equally long
settle = ref["settle"]
foot = db.DBox(settle.left, settle.top + 0.1, settle.right, settle.top + 0.5)
centre.rect("met4", span(settle.left, settle.bottom, settle.right, foot.top))
centre.stack("met3", "met4", foot)
risers = {"vbn": ref["vbn"], "vbp": ref["vbp"], "settle": foot}

trunks = {}
low = TRUNK_BASE
for net in ("settle", "vbp", "vbn"):
    offset = risers[net].center().x
    trunks[net] = {"a": low + max(offset, 0), "b": low - min(offset, 0)}
    low += abs(offset) + TRUNK_SPACE
for net, riser in risers.items():
    x = riser.center().x
    lower, upper = sorted(trunks[net].values())
    centre.rect("met3", span(x - WIRE / 2, riser.bottom, x + WIRE / 2, upper + WIRE / 2))
    for y in (lower, upper) if upper - lower > 2 * WIRE else (lower,):
        centre.stack("met3", "met4", span(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2))

# the reference's supplies out past its top and bottom edges, en from its right edge down to the bus
tap = ref["vdd"]
centre.rect("met1", span(tap.left, tap.bottom, tap.right, REF_VDD_TOP))
centre.label("met1", "vdd", span(tap.left, REF_VDD_TOP - 0.5, tap.right, REF_VDD_TOP))
tap = ref["vss"]
centre.rect("met1", span(tap.left, ref_box.bottom - 1.0, tap.right, tap.top))
centre.label("met1", "vss", span(tap.left, ref_box.bottom - 1.0, tap.right, ref_box.bottom - 0.5))
enable = ref["en"]
en_drop = span(enable.right + 0.6, enable.top, enable.right + 1.1, EN_BUS[0])
centre.rect("met3", span(enable.left, enable.bottom, en_drop.right, enable.top))
centre.rect("met3", en_drop)
centre.stack("met3", "met4", span(en_drop.left, EN_BUS[0], en_drop.right, EN_BUS[1]))


def channel(side, flip):
    draw = Side(flip)
    amp, amp_box = draw.place("lazosc_amp", AMP_X, 0.0)
    sqin, sqin_box = draw.place("lazosc_sqin", SQIN_X, SQIN_Y)
    sqbuf, sqbuf_box = draw.place("lazosc_sqbuf", SQBUF_X, SQBUF_Y)

    # bias lines: trunk from the riser, drop beside the amplifier, met2 stub onto its pin; vbn and vbp
    # reach their drops through a filter bar above the ring, whose far end takes the trunk
    for net, x in DROPS.items():
        y = trunks[net][side]
        riser = (flip * risers[net]).center().x
        pin = amp[net]
        end, head = x, y
        if net in FILTERS:
            start, head = FILTERS[net]
            bar = draw.device(devices.res_high_po(layout, 0.35, FILTER_LENGTH), start, head + 0.175, 270)
            end = bar["top"].center().x
            draw.stack("met1", "met3", bar["top"])
            draw.rect("met3", span(end - WIRE / 2, head, end + WIRE / 2, y))
            near = draw.stack("met1", "met2", bar["bottom"])
            draw.rect("met2", span(x, near.bottom, near.right, near.top))
            draw.stack("met2", "met3", span(x - WIRE / 2, near.bottom, x + WIRE / 2, near.top))
        draw.rect("met4", span(riser - WIRE / 2, y - WIRE / 2, end + WIRE / 2, y + WIRE / 2))
        draw.stack("met3", "met4", span(end - WIRE / 2, y - WIRE / 2, end + WIRE / 2, y + WIRE / 2))
        draw.rect("met3", span(x - WIRE / 2, head, x + WIRE / 2, pin.bottom))
        draw.stack("met2", "met3", span(x - WIRE / 2, pin.bottom, x + WIRE / 2, pin.top))
        draw.rect("met2", span(x, pin.bottom, pin.center().x, pin.top))

    # substrate ring on the channel's own ground around its cells and bias drops, tied to the amplifier's
    # ring; Magic's isolation layer over it gives the channel a substrate node of its own, because the
    # extraction would otherwise short the three grounds through the one substrate
    inner = amp_box + sqin_box + sqbuf_box + span(min(DROPS.values()) - WIRE, 0, AMP_X, 1)
    inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    inner = db.DBox(*(round(v / 0.005) * 0.005 for v in (inner.left, inner.bottom, inner.right, inner.top)))
    ring = [flip * b for b in guard_ring(top, "ptap", flip * inner)]
    ring_left = ring[3] if flip.is_mirror() else ring[2]
    top.shapes(layout.layer(*ISOLATION)).insert(flip * (ring[0].enlarged(0.5) + ring[1].enlarged(0.5)))
    vss = amp["vss"]
    tie = draw.rect("met1", span(ring_left.right, vss.center().y - 0.25, vss.right, vss.center().y + 0.25))
    draw.label("met1", PORTS[side]["vss"], span(ring_left.left, tie.bottom, ring_left.right, tie.top))

    # xin leaves its lane at the foot, below the bottom limiter's gate bar, so that it crosses no bias
    # line on its way down to the squarer's input plate; xout rises past the ring
    xin, xout, plate = amp["xin"], amp["xout"], sqin["in"]
    foot = draw.stack("met2", "met3", span(xin.left, XIN_FOOT, xin.right, XIN_FOOT + 0.37))
    link = draw.rect("met3", span(xin.left, foot.top, xin.right, plate.top - 0.5))
    draw.label("met3", PORTS[side]["xin"], span(link.left, amp_box.bottom - 1.5, link.right, amp_box.bottom - 1.0))
    draw.stack("met2", "met3", xout)
    top_end = ring[0].top + 1.5
    draw.rect("met3", span(xout.left, xout.bottom, xout.right, top_end))
    draw.label("met3", PORTS[side]["xout"], span(xout.left, top_end - 0.5, xout.right, top_end))

    # vdd spine from above the ring through the amplifier's rail to the squarer's tap column
    rail, column = amp["vdd"], sqin["vdd"]
    x, y = column.center().x, column.center().y
    draw.rect("met3", span(x - 0.25, y - 0.3, x + 0.25, top_end))
    draw.label("met3", PORTS[side]["vdd"], span(x - 0.25, top_end - 0.5, x + 0.25, top_end))
    draw.stack("met1", "met3", span(x - 0.25, rail.bottom, x + 0.25, rail.top))
    draw.stack("met1", "met3", span(x - 0.25, y - 0.3, x + 0.25, y + 0.3))

    # squarer stages: vdd and vss columns run on into the buffer's, mid on met2 above the buffer
    for net in ("vdd", "vss"):
        draw.rect("met1", span(sqin[net].left, sqin[net].bottom, sqin[net].right, sqbuf[net].top))
    draw.rect("met1", span(sqbuf["vss"].left, sqbuf["vss"].bottom, sqbuf["vss"].right, ring[1].top))
    mid_out, mid_in = sqin["mid"], sqbuf["mid"]
    landing = draw.stack("met1", "met2", span(mid_in.right - 0.6, mid_in.bottom, mid_in.right - 0.1, mid_in.bottom + 0.8))
    draw.rect("met2", span(mid_out.left, mid_out.top, mid_out.right, landing.bottom))
    draw.rect("met2", span(landing.left, landing.bottom, mid_out.right, landing.top))

    # en from the first stage onto the buffer's, then out to the bus
    buffer_enable = sqbuf["en"]
    x = buffer_enable.right - 0.25
    draw.stack("met1", "met3", span(x - 0.25, sqin["en"].bottom - 0.4, x + 0.25, sqin["en"].top))
    draw.rect("met3", span(x - 0.25, sqin["en"].top, x + 0.25, buffer_enable.bottom))
    draw.stack("met2", "met3", span(x - 0.25, buffer_enable.bottom, x + 0.25, buffer_enable.top))
    exit_x = sqbuf_box.right + 1.5
    draw.rect("met2", span(buffer_enable.right, buffer_enable.bottom, exit_x + 0.25, buffer_enable.top))
    draw.stack("met2", "met3", span(exit_x - 0.25, buffer_enable.bottom, exit_x + 0.25, buffer_enable.top))
    draw.rect("met3", span(exit_x - 0.25, buffer_enable.bottom, exit_x + 0.25, EN_BUS[0]))
    draw.stack("met3", "met4", span(exit_x - 0.25, EN_BUS[0], exit_x + 0.25, EN_BUS[1]))

    # clk down past the ring
    clk = sqbuf["clk"]
    x = clk.center().x
    draw.rect("met1", span(x - 0.2, clk.top, x + 0.2, sqbuf_box.bottom - 1.0))
    draw.stack("met1", "met2", span(x - 0.2, sqbuf_box.bottom - 1.5, x + 0.2, sqbuf_box.bottom - 1.0))
    draw.rect("met2", span(x - 0.2, sqbuf_box.bottom - 1.5, x + 0.2, BOTTOM))
    draw.label("met2", PORTS[side]["clk"], span(x - 0.2, BOTTOM, x + 0.2, BOTTOM + 0.5))
    return exit_x + 0.25


reach = channel("a", db.DTrans())
channel("b", db.DTrans(db.DTrans.M90))

centre.rect("met4", span(-reach, EN_BUS[0], reach, EN_BUS[1]))
centre.label("met4", "en", span(-0.5, EN_BUS[0], 0.5, EN_BUS[1]))

os.makedirs(GDS, exist_ok=True)
layout.write(os.path.join(GDS, "lazosc_pair.gds"))
