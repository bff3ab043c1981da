import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices
from devices import cap_mim, guard_ring, label, mosfet, place, res_high_po, tap_strip, via_stack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lazosc_amp")


def snap(value):
    return round(value / 0.005) * 0.005


def box(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def rect(name, x1, y1, x2, y2):
    top.shapes(devices.layer(layout, name)).insert(box(x1, y1, x2, y2))
    return box(x1, y1, x2, y2)


def metal(pins, name, index=None):
    boxes = [b for m, b in pins[name] if m == "met1"]
    return boxes if index is None else boxes[index]


def extend(strips, y):
    """Runs each met1 strip on to height y."""
    for strip in strips:
        rect("met1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def collect(strips, y, left, right):
    """Joins met1 strips on a met2 bar at height y, from left to right."""
    for strip in strips:
        x = strip.center().x
        rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    return rect("met2", left, y - 0.16, right, y + 0.16)


def ptap(x1, y1, x2, y2):
    """A ptap strip; one that reaches the ring stops short of its contacts and joins it on met1."""
    if x1 <= INNER.left:
        rect("met1", INNER.left, y1, INNER.left + 0.5, y2)
        rect("psdm", INNER.left, y1 - 0.125, INNER.left + 0.5, y2 + 0.125)
        x1 = INNER.left + 0.4
    if x2 >= INNER.right:
        rect("met1", INNER.right - 0.5, y1, INNER.right, y2)
        rect("psdm", INNER.right - 0.5, y1 - 0.125, INNER.right, y2 + 0.125)
        x2 = INNER.right - 0.4
    return tap_strip(top, "ptap", box(x1, y1, x2, y2))


def ntap(x1, y1, x2, y2):
    return tap_strip(top, "ntap", box(x1, y1, x2, y2))


# floorplan, um
X0 = 52.0                       # left end of the rf bodies
XIN_LANE = (50.0, 50.5)
XOUT_LANE = (51.1, 51.6)
XC = 75.255                     # centre of the core column
X_BOT_EXIT = 97.5
X_VDD = 101.0
X_VTOP = 103.0
X_VBOT = 105.0
X_CAPS = 108.0
SWITCH_Y = 70.0
INNER = box(0, 0, 476.0, 129.5)
TAP = 0.29

# feedback resistor, six bars in series, xin bar on top
bar = res_high_po(layout, 0.35, 400)
pitch = 2.2
heads = {}
for index in range(6):
    y = 1.6 + index * pitch
    pins = place(top, bar, X0, y + 0.35, rotation=270)
    heads[index + 1] = (metal(pins, "bottom", 0), metal(pins, "top", 0))

# bar ends joined alternately at the right and the left
for first, second, side in ((6, 5, 1), (5, 4, 0), (4, 3, 1), (3, 2, 0), (2, 1, 1)):
    upper, lower = heads[first][side], heads[second][side]
    rect("met1", lower.left + 1.0, lower.bottom, lower.left + 1.3, upper.top)

head = heads[1][0]
via_stack(top, "met1", "met2", box(XOUT_LANE[0], head.bottom, XOUT_LANE[1], head.top))

# rf to xin
head = heads[6][0]
via_stack(top, "met1", "met2", box(XIN_LANE[0], head.bottom, XIN_LANE[1], head.top))

# xin and xout lanes, from rf up to the settle switch
rect("met2", XIN_LANE[0], heads[6][0].bottom, XIN_LANE[1], SWITCH_Y - 0.3)
rect("met2", XOUT_LANE[0], heads[1][0].bottom, XOUT_LANE[1], SWITCH_Y + 0.62)

# bottom limiter, eighteen reference fingers
p0 = 14.4
bot = mosfet(layout, "nfet_01v8", 20, 2, 18, gate="bottom", dummies=True)
bot_y = p0 + TAP + 0.685
bot_x = XC - (20 * 2.29 + 0.29) / 2
pins = place(top, bot, snap(bot_x), snap(bot_y))
bot_top = bot_y + 20
p1 = bot_top + 0.69
ptap(0, p0, bot_x + 46.3, p0 + TAP)
ptap(0, p1, bot_x + 46.3, p1 + TAP)
extend(metal(pins, "s"), p1 + 0.1)
collect(metal(pins, "d"), bot_y + 10, metal(pins, "d", 0).left, X_BOT_EXIT + 0.5)

gate = metal(pins, "g", 0)
rect("met1", 46.5, gate.bottom, gate.right, gate.top)
vbn = via_stack(top, "met1", "met2", box(46.5, gate.bottom, 46.9, gate.top))
vbn = rect("met2", -1.0, vbn.bottom, vbn.right, vbn.top)

# bottom rail
rail_bottom = p1 + TAP + 0.17
rail_top = rail_bottom + 0.3
rect("met1", XC - 8.0, rail_bottom, X_VBOT + 0.5, rail_top)
rect("met2", X_BOT_EXIT, bot_y + 10 - 0.16, X_BOT_EXIT + 0.5, rail_top)
via_stack(top, "met1", "met2", box(X_BOT_EXIT, rail_bottom, X_BOT_EXIT + 0.5, rail_top))

# inverter nmos
inv_y = rail_top + 0.18
invn = mosfet(layout, "nfet_01v8", 12.5, 1, 12, gate="top")
pins = place(top, invn, snap(XC - (12 * 1.29 + 0.29) / 2), snap(inv_y))
extend(metal(pins, "s"), rail_bottom)
collect(metal(pins, "d"), inv_y + 6.25, XOUT_LANE[0], 86.5)
gate_n = metal(pins, "g", 0)

# inverter pmos, in its own well on vtop
invp_y = inv_y + 12.5 + 1.3
invp = mosfet(layout, "pfet_01v8_lvt", 12.5, 2, 4, gate="bottom")
pins = place(top, invp, snap(XC - (4 * 2.29 + 0.29) / 2), snap(invp_y))
n1 = invp_y + 12.5 + 0.34
ntap(68.2, n1, 83.0, n1 + TAP)
rect("nwell", 68.0, invp_y - 0.18, 83.2, n1 + TAP + 0.18)
extend(metal(pins, "s"), n1 + 0.1)
collect(metal(pins, "d"), invp_y + 6.25, XOUT_LANE[0], 86.5)
gate_p = metal(pins, "g", 0)

# xin on the gates
rect("met1", XIN_LANE[0] - 0.1, gate_n.bottom, max(gate_n.right, gate_p.right), gate_p.top)
via_stack(top, "met1", "met2", box(XIN_LANE[0], gate_n.bottom, XIN_LANE[1], gate_p.top))

# xout on the drains, up to c2
rect("met2", 86.0, inv_y + 6.0, 86.5, invp_y + 6.5)
xout_stack = via_stack(top, "met2", "met4", box(86.0, invp_y - 1.2, 86.8, invp_y - 0.4))

# top rail
rect("met1", 83.0, n1, X_VTOP + 0.5, n1 + TAP)

# top limiter
well_bottom = n1 + TAP + 0.18 + 1.3
top_y = well_bottom + 0.18
limiter = mosfet(layout, "pfet_01v8", 10, 2, 12, gate="top")
pins = place(top, limiter, snap(XC - (12 * 2.29 + 0.29) / 2), snap(top_y))
n2 = top_y + 10 + 0.685
ntap(45.8, n2, 85.0, n2 + TAP)
rect("met1", 85.0, n2, X_VDD + 0.5, n2 + TAP)
extend(metal(pins, "d"), n1 + 0.1)
rect("met1", metal(pins, "d", 0).left, n1, 68.4, n1 + TAP)
collect(metal(pins, "s"), top_y + 5, metal(pins, "s", 0).left, X_VDD + 0.5)
gate = metal(pins, "g", 0)
vbp = via_stack(top, "met1", "met2", box(gate.left, gate.bottom, gate.left + 0.4, gate.top))
vbp = rect("met2", -1.0, vbp.bottom, vbp.right, vbp.top)

# vdd down to the pmos capacitor
rect("met2", X_VDD, p0, X_VDD + 0.5, n2 + TAP)
via_stack(top, "met1", "met2", box(X_VDD, n2, X_VDD + 0.5, n2 + TAP))
rect("met1", X_VDD, p0, X_CAPS - 2.0, p0 + TAP)
via_stack(top, "met1", "met2", box(X_VDD, p0, X_VDD + 0.5, p0 + TAP))

# settle switch between xin and xout
switch = mosfet(layout, "pfet_01v8_lvt", 1, 0.35, 1, gate="top")
pins = place(top, switch, 52.6, SWITCH_Y)
left, right = metal(pins, "s", 0), metal(pins, "d", 0)
rect("met1", XOUT_LANE[0], SWITCH_Y + 0.3, left.right, SWITCH_Y + 0.62)
via_stack(top, "met1", "met2", box(XOUT_LANE[0], SWITCH_Y + 0.3, XOUT_LANE[1], SWITCH_Y + 0.62))
rect("met1", right.left, SWITCH_Y - 0.6, right.right, right.top)
rect("met1", XIN_LANE[0], SWITCH_Y - 0.6, right.right, SWITCH_Y - 0.3)
via_stack(top, "met1", "met2", box(XIN_LANE[0], SWITCH_Y - 0.6, XIN_LANE[1], SWITCH_Y - 0.28))
switch_gate = metal(pins, "g", 0)

# settle inverter
setp_y = SWITCH_Y
setn_y = setp_y - 1.4 - 0.42
setp = mosfet(layout, "pfet_01v8", 0.84, 0.5, 1, gate="bottom")
setn = mosfet(layout, "nfet_01v8", 0.42, 0.5, 1, gate="top")
pins_p = place(top, setp, 46.0, setp_y)
pins_n = place(top, setn, 46.0, snap(setn_y))
extend(metal(pins_p, "s"), n2 + 0.1)
ptap_y = setn_y - 0.34 - TAP
ptap(0, ptap_y, 47.3, ptap_y + TAP)
extend(metal(pins_n, "s"), ptap_y + 0.1)

drain_p, drain_n = metal(pins_p, "d", 0), metal(pins_n, "d", 0)
rect("via", drain_p.center().x - 0.075, setp_y + 0.345, drain_p.center().x + 0.075, setp_y + 0.495)
rect("via", drain_n.center().x - 0.075, setn_y + 0.135, drain_n.center().x + 0.075, setn_y + 0.285)
rect("met2", drain_n.center().x - 0.16, setn_y + 0.05, drain_n.center().x + 0.16, setp_y + 0.58)
rect("met1", drain_p.left, drain_p.top, drain_p.right, switch_gate.top)
rect("met1", drain_p.left, switch_gate.bottom, switch_gate.right, switch_gate.top)

gate_p, gate_n = metal(pins_p, "g", 0), metal(pins_n, "g", 0)
rect("met1", 44.0, gate_n.bottom, gate_p.right, gate_p.top)
settle = via_stack(top, "met1", "met2", box(44.0, gate_n.bottom + 0.2, 44.4, gate_p.top - 0.2))
settle = rect("met2", -1.0, settle.bottom, settle.right, settle.top)

# vdd well over the top limiter and the settle pmos
rect("nwell", 52.2, well_bottom, 85.2, n2 + TAP + 0.18)
rect("nwell", 45.5, setp_y - 0.2, 52.4, n2 + TAP + 0.18)

# pmos capacitor on the bottom rail, two rows with vdd taps between
pcap = mosfet(layout, "pfet_01v8_lvt", 27.5, 20, 18, gate="top")
row_y = p0 + TAP + 0.34
strips = [p0]
for row in range(2):
    pins = place(top, pcap, X_CAPS, snap(row_y))
    extend(metal(pins, "s") + metal(pins, "d"), strips[-1] + 0.1)
    gate = metal(pins, "g", 0)
    rect("met1", X_VBOT, gate.bottom, gate.left + 0.1, gate.top)
    via_stack(top, "met1", "met2", box(X_VBOT, gate.bottom, X_VBOT + 0.5, gate.top))
    strips.append(snap(row_y + 27.5 + 0.685))
    row_y = strips[-1] + TAP + 0.34
for y in strips:
    ntap(X_CAPS - 2.0, y, 474.5, y + TAP)
rect("met2", X_VBOT, rail_bottom, X_VBOT + 0.5, gate.top)
via_stack(top, "met1", "met2", box(X_VBOT, rail_bottom, X_VBOT + 0.5, rail_top))
rect("met1", 474.0, strips[0], 474.5, strips[-1] + TAP)
pcap_well_top = strips[-1] + TAP + 0.18
rect("nwell", X_CAPS - 2.18, p0 - 0.18, 474.68, pcap_well_top)

# nmos capacitor on the top rail, two rows with vss taps between
row_y = pcap_well_top + 1.0 + TAP + 0.34
strips = [row_y - 0.34 - TAP]
for fingers in (18, 17):
    pins = place(top, mosfet(layout, "nfet_01v8", 26, 20, fingers, gate="top"), X_CAPS, snap(row_y))
    extend(metal(pins, "s") + metal(pins, "d"), strips[-1] + 0.1)
    gate = metal(pins, "g", 0)
    rect("met1", X_VTOP, gate.bottom, gate.left + 0.1, gate.top)
    strips.append(snap(row_y + 26 + 0.685))
    row_y = strips[-1] + TAP + 0.34
for y in strips:
    ptap(X_CAPS - 1.5, y, INNER.right, y + TAP)
rect("met1", X_VTOP, n1, X_VTOP + 0.5, gate.top)

# c1, four units at xin
unit = cap_mim(layout, 21.35)
c1 = [place(top, unit, 1.0 + column * 22.19, 18.0 + row * 22.19) for row in range(2) for column in range(2)]
plates = [p["top"][0][1] for p in c1]
for row in range(2):
    y = plates[2 * row].bottom + 10.0
    rect("met4", plates[0].left, y, plates[1].right, y + 2.0)
rect("met4", plates[3].right - 1.0, plates[2].bottom + 10.0, 48.4, plates[2].bottom + 12.0)
rect("met4", plates[0].left + 10.0, plates[0].bottom, plates[0].left + 12.0, plates[2].top)
via_stack(top, "met2", "met4", box(47.6, plates[2].bottom + 10.0, 48.4, plates[2].bottom + 12.0))
rect("met2", 47.6, plates[2].bottom + 10.0, XIN_LANE[1], plates[2].bottom + 12.0)
rect("met3", -0.29, 30.0, 1.0, 32.0)
via_stack(top, "met1", "met3", box(-0.29, 30.0, 0.0, 32.0))

# c2, sixteen units at xout over the capacitors
unit = cap_mim(layout, 25.865)
c2_x, c2_y, c2_pitch = 112.0, 18.0, 26.705
c2 = [place(top, unit, c2_x + column * c2_pitch, c2_y + row * c2_pitch) for row in range(4) for column in range(4)]
plates = [p["top"][0][1] for p in c2]
for row in range(4):
    y = plates[4 * row].bottom + 12.0
    rect("met4", plates[0].left, y, plates[3].right, y + 2.0)
rect("met4", plates[0].left + 12.0, plates[0].bottom, plates[0].left + 14.0, plates[12].top)
rect("met4", xout_stack.left, xout_stack.bottom, plates[4].left + 1.0, xout_stack.top)
c2_plate = c2[12]["bottom"][0][1]
rect("met3", 150.0, c2_plate.top - 1.0, 152.0, INNER.top + TAP)
via_stack(top, "met1", "met3", box(150.0, INNER.top, 152.0, INNER.top + TAP))

# substrate guard ring on vss
ring = guard_ring(top, "ptap", INNER)

# ports
label(top, "met1", "vss", ring[2])
label(top, "met1", "vdd", box(86.0, n2, 100.0, n2 + TAP))
label(top, "met2", "vbn", box(-1.0, vbn.bottom, 0.0, vbn.top))
label(top, "met2", "vbp", box(-1.0, vbp.bottom, 0.0, vbp.top))
label(top, "met2", "settle", box(-1.0, settle.bottom, 0.0, settle.top))
label(top, "met2", "xin", box(XIN_LANE[0], 30.0, XIN_LANE[1], 31.0))
label(top, "met2", "xout", box(XOUT_LANE[0], 30.0, XOUT_LANE[1], 31.0))

os.makedirs(OUT, exist_ok=True)
layout.write(os.path.join(OUT, "lazosc_amp.gds"))
