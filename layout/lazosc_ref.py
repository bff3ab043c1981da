import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices
from devices import cap_mim, label, mosfet, place, res_high_po, tap_strip, via_stack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lazosc_ref")

# cut name, size and the pad on each side of it, by the metal below
CUTS = {"met1": ("via", 0.15, 0.085), "met2": ("via2", 0.2, 0.085), "met3": ("via3", 0.2, 0.09)}


def rect(name, left, bottom, right, top_edge, cell=top):
    cell.shapes(devices.layer(layout, name)).insert(db.DBox(left, bottom, right, top_edge))


def cut(bottom, x, y, cell=top):
    name, size, enclosure = CUTS[bottom]
    upper = devices.METALS[devices.METALS.index(bottom) + 1]
    pad = size / 2 + enclosure
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)
    rect(bottom, x - pad, y - pad, x + pad, y + pad, cell)
    rect(upper, x - pad, y - pad, x + pad, y + pad, cell)


def pin(pins, name, index=0):
    return [box for metal, box in pins[name] if metal == "met1"][index]


def drop(x, y_from, y_to):
    """met2 from a via1 at (x, y_from) to a via2 on the met3 track at y_to."""
    cut("met1", x, y_from)
    rect("met2", x - 0.16, min(y_from, y_to) - 0.16, x + 0.16, max(y_from, y_to) + 0.16)
    cut("met2", x, y_to)


reach = {}


def track(net, y, x):
    span = reach.setdefault((net, y), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


# resistor bars in series through their bottom heads, nr on the right top head
for x in (0, 2.2):
    place(top, res_high_po(layout, 0.69, 132.5), x, 0)
tap_strip(top, "ptap", db.DBox(-1.58, -2.6, -1.29, 135.5))
rect("met1", 0.04, -1.5, 2.85, -0.5)
rect("met1", 0.04, 134.4, 0.65, 135.5)
rect("met1", -1.58, 135.0, 4.62, 135.5)
via_stack(top, "met1", "met3", db.DBox(2.3, 133.0, 2.8, 134.0))
rect("met3", 2.3, 133.2, 3.7, 133.8)

# beta-multiplier core: 5 by 5 fingers, the outer ring dummies, the unit in the centre
CORE_X, CORE_Y, COLUMN, ROW = 5.0, 27.0, 3.3, 21.6
finger = mosfet(layout, "nfet_01v8", 20, 2)
for row in range(6):
    y = CORE_Y + row * ROW
    tap_strip(top, "ptap", db.DBox(4.5, y - 0.7, 21.2, y - 0.41))
rect("met1", 4.3, CORE_Y - 0.7, 4.62, 135.5)

NR_BUS, VBN_BUS, VBP_BUS = (3.3, 3.7), (22.6, 23.0), (23.6, 24.0)
for row in range(5):
    y = CORE_Y + row * ROW
    fingers = [place(top, finger, CORE_X + column * COLUMN, y) for column in range(5)]
    for column in range(5):
        if row in (0, 4) or column in (0, 4):
            x = CORE_X + column * COLUMN
            rect("met1", x + 0.015, y - 0.02, x + 2.565, y + 21.0)
    if row in (0, 4):
        continue

    # gates on one met1 line, taken to the vbn bus on met2
    gate_left, gate_right = pin(fingers[1], "g"), pin(fingers[3], "g")
    rect("met1", gate_left.left, gate_left.bottom, gate_right.right, gate_left.top)
    x = CORE_X + 3 * COLUMN + 1.29
    cut("met1", x, y + 20.32)
    rect("met2", x - 0.16, y + 20.16, VBN_BUS[1], y + 20.48)
    cut("met2", 22.8, y + 20.32)

    # K sources on the nr bar, K drains on the vbp bar
    wide = [1, 3] if row == 2 else [1, 2, 3]
    for column in wide:
        source, drain = pin(fingers[column], "s"), pin(fingers[column], "d")
        cut("met1", source.center().x, y + 1.16)
        cut("met1", drain.center().x, y + 18.66)
    rect("met2", NR_BUS[0], y + 1.0, pin(fingers[3], "s").right + 0.03, y + 1.32)
    cut("met2", 3.5, y + 1.16)
    rect("met2", pin(fingers[1], "d").left - 0.03, y + 18.5, VBP_BUS[1], y + 18.82)
    cut("met2", 23.8, y + 18.66)

    if row == 2:
        source, drain = pin(fingers[2], "s"), pin(fingers[2], "d")
        rect("met1", drain.left, y + 19.9, drain.right, y + 20.3)
        rect("met1", source.left, y - 0.6, source.right, y + 0.1)

rect("met3", NR_BUS[0], CORE_Y + ROW + 0.95, NR_BUS[1], 133.8)

# pmos diode and mirror: A B B A A B B A with a dummy at each end, drawn along x and turned upright
mirror_cell = layout.create_cell("ref_mirror")
pmos = place(mirror_cell, mosfet(layout, "pfet_01v8", 4, 8, 8, dummies=True), 0, 0)
tap_strip(mirror_cell, "ntap", db.DBox(-0.2, -1.2, 83.4, -0.91))
rect("nwell", -0.38, -1.38, 83.58, 4.18, mirror_cell)
strips = [box for _, box in pmos["s"]]
gate = pin(pmos, "g")
rect("met1", strips[0].left, gate.bottom, strips[-1].right, gate.top, mirror_cell)
for box in strips[0::2]:
    rect("met1", box.left, 3.9, box.right, 4.3, mirror_cell)
for _, box in pmos["d"]:
    rect("met1", box.left, -1.0, box.right, 0.0, mirror_cell)
mirror_drains = [strips[1].center().x, strips[3].center().x]
for x in mirror_drains:
    cut("met1", x, 2.0, mirror_cell)
cut("met1", 37.86, 4.32, mirror_cell)

MIRROR_X, MIRROR_Y = 28.9, 51.0
turn = db.DCplxTrans(1.0, 90, False, MIRROR_X, MIRROR_Y)
top.insert(db.DCellInstArray(mirror_cell.cell_index(), turn))
for x in mirror_drains:
    point = turn * db.DPoint(x, 2.0)
    rect("met2", VBN_BUS[0], point.y - 0.16, point.x + 0.16, point.y + 0.16)
    cut("met2", 22.8, point.y)
point = turn * db.DPoint(37.86, 4.32)
rect("met2", VBP_BUS[0], point.y - 0.16, point.x + 0.16, point.y + 0.16)
cut("met2", 23.8, point.y)

# logic: nmos row, lower tracks, upper tracks, pmos row
NMOS_Y, PMOS_TOP = -1.97, 15.3
LOWER = ["vbn", "sense", "sensep", "started", "kb", "en_b", "en", "flagn", "settle"]
UPPER = ["settle", "flagn", "flaga", "en", "en_b", "kb", "started", "sensep", "vbp"]
lower = {net: 1.6 + 0.7 * index for index, net in enumerate(LOWER)}
upper = {net: 7.9 + 0.7 * index for index, net in enumerate(UPPER)}

NMOS = [
    (1, 0.15, 5.0, "vss", "vbn", "en_b"),
    (2.5, 2, 6.73, "vss", "sense", "vbn"),
    (0.42, 0.5, 10.31, "vss", "en_b", "en"),
    (0.42, 0.5, 12.39, "vss", "started", "en_b"),
    (0.42, 0.5, 14.47, "sense", "sensep", "kb"),
    (0.42, 0.5, 25.0, "vss", "kb", "started"),
    (0.42, 0.5, 27.08, "vss", "flagn", "en_b"),
    (0.42, 0.5, 29.16, "vss", "settle", "flagn"),
]
PMOS = [
    (0.84, 0.5, 5.0, "vdd", "en_b", "en"),
    (1, 1, 7.08, "vdd", "sensep", None),
    (1, 1, 9.66, "vdd", "started", "sensep"),
    (0.42, 1, 12.24, "vdd", "started", "kb"),
    (0.84, 0.5, 14.82, "vdd", "kb", "started"),
    (0.42, 8, 17.0, "vdd", "flaga", "vbp"),
    (1, 0.15, 27.18, "vdd", "vbp", "en"),
    (0.42, 0.5, 29.51, "flaga", "flagn", "kb"),
    (0.42, 1, 32.19, "vdd", "flagn", "settle"),
    (0.84, 0.5, 35.37, "vdd", "settle", "flagn"),
]

for rows, tracks, rail in ((NMOS, lower, "vss"), (PMOS, upper, "vdd")):
    for w, l, x0, source_net, drain_net, gate_net in rows:
        nmos = rail == "vss"
        kind = "nfet_01v8" if nmos else "pfet_01v8"
        y0 = NMOS_Y if nmos else PMOS_TOP - w
        pins = place(top, mosfet(layout, kind, w, l, gate="top" if nmos else "bottom"), x0, y0)
        source, drain, gate = pin(pins, "s"), pin(pins, "d"), pin(pins, "g")
        if source_net == rail:
            if nmos:
                rect("met1", source.left, -2.45, source.right, source.bottom + 0.1)
            else:
                rect("met1", source.left, source.top - 0.1, source.right, PMOS_TOP + 0.45)
        else:
            drop(source.center().x, source.center().y, tracks[source_net])
            track(source_net, tracks[source_net], source.center().x)
        drop(drain.center().x, drain.center().y, tracks[drain_net])
        track(drain_net, tracks[drain_net], drain.center().x)
        if gate_net is None:
            rect("met1", gate.right - 0.1, gate.bottom, drain.right, gate.top)
            rect("met1", drain.left, gate.bottom, drain.right, drain.bottom + 0.1)
            continue
        x = x0 + l + 0.58 + 0.6
        rect("met1", gate.right - 0.05, gate.bottom, x + 0.16, gate.top)
        drop(x, gate.center().y, tracks[gate_net])
        track(gate_net, tracks[gate_net], x)

tap_strip(top, "ptap", db.DBox(4.4, -2.6, 41.9, -2.31))
rect("met1", -1.58, -2.6, 42.0, -2.31)
tap_strip(top, "ntap", db.DBox(4.6, PMOS_TOP + 0.34, 37.5, PMOS_TOP + 0.63))
rect("nwell", 4.4, 14.12, 37.8, PMOS_TOP + 0.81)

# nets used by both rows cross between their two tracks here
for x, net in zip((17.6, 18.2, 18.8, 19.4, 20.0, 20.6, 21.2), ("en", "en_b", "kb", "sensep", "started", "flagn", "settle")):
    rect("met2", x - 0.16, lower[net], x + 0.16, upper[net])
    cut("met2", x, lower[net])
    cut("met2", x, upper[net])
    track(net, upper[net], x)
    track(net, lower[net], x)

# start-up kick: two long devices standing upright at the right end
KICK_X, KICK_Y = 39.2, NMOS_Y
kick_device = mosfet(layout, "nfet_01v8", 0.42, 16)
enable_pins = place(top, kick_device, KICK_X, KICK_Y, rotation=90)
kick_pins = place(top, kick_device, KICK_X + 2.0, KICK_Y, rotation=90)
ground = pin(enable_pins, "s")
rect("met1", ground.left, -2.45, ground.right, ground.top)
for pins in (enable_pins, kick_pins):
    strip = pin(pins, "d")
    rect("met1", strip.left, strip.bottom, strip.right, KICK_Y + 16.8)
rect("met1", pin(enable_pins, "d").left, KICK_Y + 16.5, pin(kick_pins, "d").right, KICK_Y + 16.8)
for pins, net in ((enable_pins, "en"), (kick_pins, "kb")):
    x = pin(pins, "g").center().x
    cut("met1", x, lower[net])
    cut("met2", x, lower[net])
    track(net, lower[net], x)
strip = pin(kick_pins, "s")
drop(strip.center().x, strip.center().y, upper["vbp"])
track("vbp", upper["vbp"], strip.center().x)
tap_strip(top, "ptap", db.DBox(41.6, -1.9, 41.89, 22.4))
rect("met1", 41.6, -2.6, 41.89, -1.8)

# the implants of this tap and the rail would stand 0.16 apart (psdm.1), so they are joined
rect("psdm", 41.475, -2.725, 42.015, -1.775)
cut("met1", 41.745, 22.1)
cut("met2", 41.745, 22.1)
rect("met3", 41.5, 21.9, 42.0, 23.8)

# lane from the core to the top edge: vbn, then vbp; vbn crosses the upper tracks on met4
rect("met3", VBN_BUS[0], 17.8, VBN_BUS[1], 135.5)
rect("met3", VBP_BUS[0], upper["vbp"] - 0.2, VBP_BUS[1], 135.5)
track("vbp", upper["vbp"], 23.8)
cut("met3", 22.8, 18.0)
cut("met3", 22.8, lower["vbn"])
rect("met4", VBN_BUS[0], lower["vbn"] - 0.2, VBN_BUS[1], 18.2)
track("vbn", lower["vbn"], 22.8)
track("en", lower["en"], 44.1)

# vdd from the logic rail to the mirror's tap
tap = turn * db.DBox(-0.2, -1.2, 83.4, -0.91)
rect("met1", tap.left, PMOS_TOP + 0.34, tap.right, tap.bottom + 0.3)

# capacitors on one shared vss plate
place(top, cap_mim(layout, 12), 32.0, 24.0)
place(top, cap_mim(layout, 3), 32.0, 20.16)

# one plate rectangle, because the kit deck reads the notch where the two plates meet as plate spacing (capm.2b)
rect("met3", 31.58, 19.74, 44.42, 36.42)
cut("met3", 33.3, upper["started"])
rect("met4", 33.0, upper["started"] - 0.2, 33.6, 20.6)
track("started", upper["started"], 33.3)
cut("met3", 36.8, upper["flagn"])
rect("met4", 36.5, upper["flagn"] - 0.2, 37.1, 24.5)
track("flagn", upper["flagn"], 36.8)

# settle rises on met4 to the top edge beside the lane
cut("met3", 26.5, upper["settle"])
rect("met4", 26.3, upper["settle"] - 0.2, 26.7, 135.5)
track("settle", upper["settle"], 26.5)

for (net, y), (left, right) in reach.items():
    rect("met3", left - 0.3, y - 0.2, right + 0.3, y + 0.2)

# ports
label(top, "met3", "vbn", db.DBox(VBN_BUS[0], 135.0, VBN_BUS[1], 135.5))
label(top, "met3", "vbp", db.DBox(VBP_BUS[0], 135.0, VBP_BUS[1], 135.5))
label(top, "met4", "settle", db.DBox(26.3, 135.0, 26.7, 135.5))
label(top, "met3", "en", db.DBox(43.9, lower["en"] - 0.2, 44.4, lower["en"] + 0.2))
label(top, "met1", "vdd", db.DBox(tap.left, 130.0, tap.right, 131.0))
label(top, "met1", "vss", db.DBox(-1.58, 60.0, -1.29, 61.0))

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build", "gds", "lazosc_ref.gds"))
