import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices
from devices import cap_mim, label, mosfet, place, res_high_po, tap_strip

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# the loop filter capacitor sits in the top right corner and is wired from its lower left corner only,
# so that its side can change without moving anything else
FILTER_CAP_SIDE = 22.0
HOLD_CAP_SIDE = 22.0
MEAN_CAP_SIDE = 10.0

# poly bars: the mean bank along the bottom, the filter and cut banks above it
BANK_LEFT = 2.28
CUT_LEFT = 108.0
BAR_PITCH = 2.2
MEAN_TOP = 20.61
FILTER_TOP = MEAN_TOP + 5 * BAR_PITCH

# lanes from the bar heads up to the tracks
VPK_LANE = 0.8
XIN_LANE = 1.5
XDC_LANE = 2.2
VDD_RISER = 2.9
VSS_RISER = 99.0
VPKF_LANE = BANK_LEFT + 101.5
VBN_LANE = CUT_LEFT - 1.5
VBC_LANE = CUT_LEFT - 0.7

# transistor rows: nmos on the ptap rail, met3 tracks over both rows, pmos under the ntap rail
ROW_X = 3.5
GAP = 1.0
PTAP_Y = 33.0
NMOS_Y = PTAP_Y + 0.29 + 0.34
PMOS_TOP = 51.0
NTAP_Y = PMOS_TOP + 0.34
TRACK_PITCH = 0.7

# the four lowest tracks run on to the capacitor corners, vss nearest the plates
LOWER = ["vpk", "xdc", "vpkf", "vss", "xin", "vdd", "vbn", "vrf", "pd", "na", "out", "okx", "vbc", "ret",
         "enb", "en", "okb", "ok"]
UPPER = ["tail", "na", "out", "vpkf", "vrf", "pd", "okx", "ret", "vbn", "enb", "en", "okb", "ok"]
lower = {net: PTAP_Y + 0.9 + TRACK_PITCH * index for index, net in enumerate(LOWER)}
upper = {net: lower["ok"] + 0.8 + TRACK_PITCH * index for index, net in enumerate(UPPER)}

# capm keeps 1.34 um from the tracks under it (capm.11)
CAP_Y = lower["vss"] + 1.6
HOLD_X = 111.0
MEAN_CAP_X = 140.0
FILTER_CAP_X = 188.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lazosc_alc")

# cut name, size and the pad on each side of it, by the metal below
CUTS = {"met1": ("via", 0.15, 0.085), "met2": ("via2", 0.2, 0.085), "met3": ("via3", 0.2, 0.09)}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, left, bottom, right, top_edge):
    box = db.DBox(snap(left), snap(bottom), snap(right), snap(top_edge))
    top.shapes(devices.layer(layout, name)).insert(box)
    return box


def cut(bottom, x, y):
    name, size, enclosure = CUTS[bottom]
    upper_metal = devices.METALS[devices.METALS.index(bottom) + 1]
    pad = size / 2 + enclosure
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    rect(bottom, x - pad, y - pad, x + pad, y + pad)
    rect(upper_metal, x - pad, y - pad, x + pad, y + pad)


def pin(pins, name, index=0, metal="met1"):
    return [box for layer, box in pins[name] if layer == metal][index]


reach = {}


def track(net, y, x):
    span = reach.setdefault((net, y), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def drop(x, y_from, y_to):
    """met2 from a via1 at (x, y_from) to a via2 on the met3 track at y_to."""
    x, y_from, y_to = snap(x), snap(y_from), snap(y_to)
    cut("met1", x, y_from)
    rect("met2", x - 0.16, min(y_from, y_to) - 0.16, x + 0.16, max(y_from, y_to) + 0.16)
    cut("met2", x, y_to)


def wire(net, tracks, x, y):
    drop(x, y, tracks[net])
    track(net, tracks[net], snap(x))


def width(l, fingers=1):
    return 0.29 + fingers * (l + 0.29)


def nfet(w, l, x, fingers=1):
    return place(top, mosfet(layout, "nfet_01v8", w, l, fingers, gate="top"), x, NMOS_Y)


def pfet(kind, w, l, x):
    return place(top, mosfet(layout, kind, w, l, gate="bottom"), x, PMOS_TOP - w)


def to_rail(box, nmos):
    if nmos:
        rect("met1", box.left, PTAP_Y + 0.1, box.right, box.bottom + 0.1)
    else:
        rect("met1", box.left, box.top - 0.1, box.right, NTAP_Y + 0.19)


def hook(pins, terminal, net, nmos, index=0):
    box = pin(pins, terminal, index)
    if net == ("vss" if nmos else "vdd"):
        to_rail(box, nmos)
    else:
        wire(net, lower if nmos else upper, box.center().x, box.center().y)


def gate_at(pins, net, nmos, x):
    """Takes the gate to its track from x, on the gate bar or on a met1 stub beyond the device."""
    gate = pin(pins, "g")
    if x + 0.16 > gate.right:
        rect("met1", gate.right - 0.05, gate.bottom, x + 0.16, gate.top)
    wire(net, lower if nmos else upper, x, gate.center().y)


def gate_line(row):
    first, last = pin(row[0], "g"), pin(row[-1], "g")
    return rect("met1", first.left, first.bottom, last.right, first.top)


def dummy(pins, nmos):
    """Ties a dummy's gate and both strips to its rail, so that it is dropped as shorted."""
    left, right, gate = pin(pins, "s"), pin(pins, "d"), pin(pins, "g")
    if nmos:
        rect("met1", left.left, left.top - 0.1, right.right, gate.top)
    else:
        rect("met1", left.left, gate.bottom, right.right, left.bottom + 0.1)
    to_rail(left, nmos)
    to_rail(right, nmos)


def serpentine(bars):
    for index in range(len(bars) - 1):
        end = "top" if index % 2 == 0 else "bottom"
        upper_head, lower_head = pin(bars[index], end), pin(bars[index + 1], end)
        rect("met1", upper_head.left, lower_head.bottom, upper_head.left + 0.5, upper_head.top)


def feed(pins, net):
    """Wires a capacitor from its lower left corner: top plate down to its track, bottom plate to vss."""
    plate, bottom = pin(pins, "top", metal="met4"), pin(pins, "bottom", metal="met3")
    x = plate.left + 0.3
    rect("met4", plate.left, lower[net] - 0.19, plate.left + 0.6, plate.bottom + 0.6)
    cut("met3", x, lower[net])
    track(net, lower[net], x)
    rect("met3", bottom.left + 2.0, lower["vss"], bottom.left + 3.0, bottom.bottom + 0.1)
    track("vss", lower["vss"], bottom.left + 2.5)


# mean of xin, ten bars from xin at the top to xdc at the bottom
long_bar = res_high_po(layout, 0.35, 200)
mean = [place(top, long_bar, BANK_LEFT, MEAN_TOP - index * BAR_PITCH, rotation=270) for index in range(10)]
serpentine(mean)

# loop filter from vpk on the left to vpkf on the right, and the cut resistor beside it
short_bar = res_high_po(layout, 0.35, 100)
filters = [place(top, short_bar, BANK_LEFT, FILTER_TOP - index * BAR_PITCH, rotation=270) for index in range(5)]
serpentine(filters)
cut_bars = [place(top, short_bar, CUT_LEFT, FILTER_TOP - index * BAR_PITCH, rotation=270) for index in range(2)]
serpentine(cut_bars)

# lanes
for net, lane, head in (("xin", XIN_LANE, pin(mean[0], "bottom")), ("xdc", XDC_LANE, pin(mean[-1], "bottom")),
                        ("vpk", VPK_LANE, pin(filters[0], "bottom")), ("vbn", VBN_LANE, pin(cut_bars[0], "bottom")),
                        ("vbc", VBC_LANE, pin(cut_bars[1], "bottom"))):
    wire(net, lower, lane, head.center().y)
vpkf_head = pin(filters[-1], "top")
wire("vpkf", upper, VPKF_LANE, vpkf_head.center().y)
cut("met2", VPKF_LANE, lower["vpkf"])
track("vpkf", lower["vpkf"], VPKF_LANE)

# rails
ptap = tap_strip(top, "ptap", db.DBox(0.3, PTAP_Y, VSS_RISER + 0.5, PTAP_Y + 0.29))
ntap = tap_strip(top, "ntap", db.DBox(VDD_RISER - 0.3, NTAP_Y, 96.5, NTAP_Y + 0.29))
wire("vss", lower, VSS_RISER, ptap.center().y)
wire("vdd", lower, VDD_RISER, ntap.center().y)

# peak follower, the two sinks together, replica follower
x = ROW_X
peak = nfet(1, 1, x)
hook(peak, "s", "vpk", True)
hook(peak, "d", "vdd", True)
gate_at(peak, "xin", True, x + 0.29 + 0.5)
x += width(1) + GAP

sinks = []
for drain in ("vpk", "vrf"):
    sink = nfet(1, 2, x)
    hook(sink, "s", "vss", True)
    hook(sink, "d", drain, True)
    sinks.append(sink)
    x += width(2) + GAP
gate_line(sinks)
gate_at(sinks[0], "vbn", True, pin(sinks[0], "g").center().x)

replica = nfet(1, 1, x, fingers=2)
for index in range(2):
    hook(replica, "s", "vrf", True, index)
hook(replica, "d", "vdd", True)
gate_at(replica, "xdc", True, x + 0.29 + 0.5)
# devices.mosfet has no nfet_01v8_lvt, so the replica gets its lvtn here
rect("lvtn", x - 0.18, NMOS_Y - 0.18, x + width(1, 2) + 0.18, NMOS_Y + 1.18)
x += width(1, 2) + GAP

# bias
bias = nfet(5, 2, x)
hook(bias, "s", "vss", True)
hook(bias, "d", "pd", True)
gate_at(bias, "vbn", True, pin(bias, "g").center().x)
x += width(2) + GAP

# nmos mirrors, one row between dummies
NMOS_MIRROR = [("okx", "na"), ("na", "na"), ("out", "na"), ("out", "out"), ("vbc", "out"), ("ret", "out")]
dummy(nfet(2, 2, x), True)
x += width(2) + GAP
nmos_row = []
for drain, _ in NMOS_MIRROR:
    pins = nfet(2, 2, x)
    hook(pins, "s", "vss", True)
    hook(pins, "d", drain, True)
    nmos_row.append(pins)
    x += width(2) + GAP
dummy(nfet(2, 2, x), True)
x += width(2) + GAP
for net in ("na", "out"):
    members = [pins for pins, (_, gate) in zip(nmos_row, NMOS_MIRROR) if gate == net]
    gate_line(members)
    gate_at(members[1], net, True, pin(members[1], "g").center().x)

# nmos logic
NMOS_LOGIC = [("enb", "en"), ("okx", "enb"), ("okb", "okx"), ("ok", "okb"), ("ok", "enb")]
for drain, gate in NMOS_LOGIC:
    pins = nfet(0.42, 0.5, x)
    hook(pins, "s", "vss", True)
    hook(pins, "d", drain, True)
    gate_at(pins, gate, True, x + width(0.5) + 0.6)
    x += width(0.5) + GAP

# pmos logic; the nor stack joins on met1
x = ROW_X
PMOS_LOGIC = [("vdd", "enb", "en"), ("vdd", "okb", "okx"), ("vdd", "norstack", "okb"), ("norstack", "ok", "enb")]
logic = []
for source, drain, gate in PMOS_LOGIC:
    pins = pfet("pfet_01v8", 0.84, 0.5, x)
    if source != "norstack":
        hook(pins, "s", source, False)
    if drain != "norstack":
        hook(pins, "d", drain, False)
    gate_at(pins, gate, False, x + width(0.5) + 0.6)
    logic.append(pins)
    x += width(0.5) + GAP
stack_top, stack_bottom = pin(logic[2], "d"), pin(logic[3], "s")
rect("met1", stack_top.left, PMOS_TOP - 0.6, stack_bottom.right, PMOS_TOP - 0.3)

# error amplifier pair, A B B A between dummies, each half of xpa and xpb one finger
PAIR = [("na", "vpkf"), ("out", "vrf"), ("out", "vrf"), ("na", "vpkf")]
dummy(pfet("pfet_01v8_lvt", 2, 2, x), False)
x += width(2) + GAP
for drain, gate in PAIR:
    pins = pfet("pfet_01v8_lvt", 2, 2, x)
    hook(pins, "s", "tail", False)
    hook(pins, "d", drain, False)
    gate_at(pins, gate, False, pin(pins, "g").center().x)
    x += width(2) + GAP
dummy(pfet("pfet_01v8_lvt", 2, 2, x), False)
x += width(2) + GAP

# return mirror
ret_in = pfet("pfet_01v8", 4, 2, x)
ret_out = pfet("pfet_01v8", 4, 2, x + width(2) + GAP)
for pins, drain in ((ret_in, "ret"), (ret_out, "vbn")):
    hook(pins, "s", "vdd", False)
    hook(pins, "d", drain, False)
gate_line([ret_in, ret_out])
gate_at(ret_in, "ret", False, pin(ret_in, "g").center().x)
x += 2 * (width(2) + GAP)

# pmos mirror fingers between dummies
PMOS_MIRROR = ["tail", "okx", "tail", "pd", "okx", "tail", "okx", "tail"]
dummy(pfet("pfet_01v8", 2, 4, x), False)
x += width(4) + GAP
pmos_row = []
for drain in PMOS_MIRROR:
    pins = pfet("pfet_01v8", 2, 4, x)
    hook(pins, "s", "vdd", False)
    hook(pins, "d", drain, False)
    pmos_row.append(pins)
    x += width(4) + GAP
dummy(pfet("pfet_01v8", 2, 4, x), False)
gate_line(pmos_row)
gate_at(pmos_row[2], "pd", False, pin(pmos_row[2], "g").center().x)

# one well over the pmos row
well = db.Region(top.begin_shapes_rec(devices.layer(layout, "nwell"))).bbox()
top.shapes(devices.layer(layout, "nwell")).insert(well)

# nets shared by both rows cross from the lower to the upper tracks between the strips of two
# mirror fingers, where no nmos stands below
CROSSING = ["pd", "okx", "na", "out", "vrf", "ret", "vbn", "enb", "en", "okb", "ok"]
slots = [pin(pins, "s").left + 0.7 + 0.6 * step for pins in pmos_row[3:5] for step in range(6)]
for net, x in zip(CROSSING, slots):
    x = snap(x)
    rect("met2", x - 0.16, lower[net], x + 0.16, upper[net])
    cut("met2", x, lower[net])
    cut("met2", x, upper[net])
    track(net, lower[net], x)
    track(net, upper[net], x)

# capacitors: hold and mean beside the filter capacitor
feed(place(top, cap_mim(layout, HOLD_CAP_SIDE), HOLD_X, CAP_Y), "vpk")
feed(place(top, cap_mim(layout, MEAN_CAP_SIDE), MEAN_CAP_X, CAP_Y), "xdc")
feed(place(top, cap_mim(layout, FILTER_CAP_SIDE), FILTER_CAP_X, CAP_Y), "vpkf")

# en and ok reach the left edge
for net in ("en", "ok"):
    track(net, upper[net], 0.3)

for (net, y), (left, right) in reach.items():
    rect("met3", left - 0.3, y - 0.2, right + 0.3, y + 0.2)

# ports
label(top, "met1", "vdd", ntap)
label(top, "met1", "vss", ptap)
label(top, "met2", "xin", db.DBox(XIN_LANE - 0.16, 25.0, XIN_LANE + 0.16, 26.0))
label(top, "met2", "vbn", db.DBox(VBN_LANE - 0.16, 32.5, VBN_LANE + 0.16, 33.5))
label(top, "met2", "vbc", db.DBox(VBC_LANE - 0.16, 32.5, VBC_LANE + 0.16, 33.5))
label(top, "met3", "en", db.DBox(0.0, upper["en"] - 0.2, 1.0, upper["en"] + 0.2))
label(top, "met3", "ok", db.DBox(0.0, upper["ok"] - 0.2, 1.0, upper["ok"] + 0.2))

os.makedirs(OUT, exist_ok=True)
layout.write(os.path.join(OUT, "lazosc_alc.gds"))
