import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices
from devices import cap_mim, label, mosfet, place, res_high_po, tap_strip, via_stack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

CAP_SIDE = 38.1
CAP_PITCH = CAP_SIDE + 0.84
# the array grows down and to the left, so its top right corner stays beside the inverter
CAP_ORIGIN = 44.84 - CAP_PITCH - CAP_SIDE
BAR_LENGTH = 230.0
BAR_COUNT = 20
BAR_PITCH = 2.2

# column between the capacitor and the resistor bank
TAP_LEFT = 46.5
NMOS_RIGHT = 49.21
PMOS_LEFT = 50.21
INVERTER_Y = 41.75
HEADER_Y = 38.75
ENABLE_Y = 36.45
BANK_LEFT = 57.5
BANK_TOP = 43.7


def pin(pins, name, metal="met1"):
    return [box for layer, box in pins[name] if layer == metal][0]


def rect(cell, metal, left, bottom, right, top):
    box = db.DBox(left, bottom, right, top)
    cell.shapes(devices.layer(cell.layout(), metal)).insert(box)
    return box


def flipped(top, device, right, y):
    """Places device with its strips in reverse order, drain on the left, its diffusion ending at right."""
    return place(top, device, right, y, rotation=180, mirror=True)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lazosc_sqin")

    # coupling capacitor, 2 x 2 units on one bottom plate
    unit = cap_mim(layout, CAP_SIDE)
    plates = [place(top, unit, CAP_ORIGIN + column * CAP_PITCH, CAP_ORIGIN + row * CAP_PITCH)
              for row in range(2) for column in range(2)]
    first, last = pin(plates[0], "top", "met4"), pin(plates[3], "top", "met4")
    middle = CAP_SIDE / 2
    for row in range(2):
        y = CAP_ORIGIN + row * CAP_PITCH + middle
        rect(top, "met4", first.left, y - 1.0, last.right, y + 1.0)
    rect(top, "met4", first.left + middle - 1.0, first.bottom, first.left + middle + 1.0, last.top)

    # inverter, clamp and enable
    nmos_long = mosfet(layout, "nfet_01v8", 0.42, 1.5, gate="top")
    nmos_short = mosfet(layout, "nfet_01v8", 0.42, 0.15, gate="bottom")
    xn = place(top, nmos_long, NMOS_RIGHT - 2.08, INVERTER_Y)
    xclamp = place(top, nmos_short, NMOS_RIGHT - 0.73, HEADER_Y)
    xenn = place(top, nmos_short, NMOS_RIGHT - 0.73, ENABLE_Y)

    xp = flipped(top, mosfet(layout, "pfet_01v8_lvt", 1, 1.5, gate="top"), PMOS_LEFT + 2.08, INVERTER_Y)
    header_right = PMOS_LEFT + 1.79 + 0.73
    xhead = flipped(top, mosfet(layout, "pfet_01v8", 2, 0.15, gate="bottom"), header_right, HEADER_Y)
    xenp = flipped(top, mosfet(layout, "pfet_01v8", 0.84, 0.15, gate="bottom"), header_right, ENABLE_Y)

    # taps and the one well over the pmos column
    ptap = tap_strip(top, "ptap", db.DBox(TAP_LEFT, ENABLE_Y - 0.2, TAP_LEFT + 0.29, INVERTER_Y + 1.0))
    ntap_left = header_right + 0.34
    ntap = tap_strip(top, "ntap", db.DBox(ntap_left, ENABLE_Y, ntap_left + 0.29, INVERTER_Y + 1.0))
    well = db.Region(top.begin_shapes_rec(devices.layer(layout, "nwell"))).bbox()
    top.shapes(devices.layer(layout, "nwell")).insert(well)

    # rails
    for device in (xn, xclamp, xenn):
        source = pin(device, "s")
        rect(top, "met1", ptap.left, source.bottom + 0.12, source.right, source.bottom + 0.34)
    for device in (xhead, xenp):
        source = pin(device, "s")
        rect(top, "met1", source.left, source.bottom + 0.3, ntap.right, source.bottom + 0.6)

    # feedback resistor, serpentine from the gate at the top to mid at the bottom
    bar = res_high_po(layout, 0.35, BAR_LENGTH)
    bars = [place(top, bar, BANK_LEFT, BANK_TOP - index * BAR_PITCH, rotation=270) for index in range(BAR_COUNT)]
    for index in range(BAR_COUNT - 1):
        end = "top" if index % 2 == 0 else "bottom"
        upper, lower = pin(bars[index], end), pin(bars[index + 1], end)
        rect(top, "met1", upper.left, lower.bottom, upper.left + 0.5, upper.top)

    # gate: capacitor top plate, inverter gates and the first bar
    head = pin(bars[0], "bottom")
    bus = rect(top, "met1", TAP_LEFT - 0.1, head.bottom, head.left + 0.5, head.top)
    stack = via_stack(top, "met1", "met4", db.DBox(TAP_LEFT - 0.1, bus.bottom - 0.2, TAP_LEFT + 0.5, bus.top + 0.2))
    rect(top, "met4", last.right - 1.0, stack.bottom, stack.right, stack.top)
    for device in (xn, xp):
        gate = pin(device, "g")
        rect(top, "met1", gate.left, gate.top - 0.1, gate.right, bus.top)

    # mid: inverter drains, clamp and the last bar
    n_drain, p_drain, clamp_drain = pin(xn, "d"), pin(xp, "d"), pin(xclamp, "d")
    rect(top, "met1", n_drain.left, n_drain.bottom + 0.12, p_drain.right, n_drain.bottom + 0.34)
    rect(top, "met1", clamp_drain.left, clamp_drain.top - 0.1, clamp_drain.right, n_drain.bottom + 0.1)
    drop = via_stack(top, "met1", "met2", db.DBox(clamp_drain.left, HEADER_Y + 1.2, clamp_drain.right, HEADER_Y + 1.6))
    tail = pin(bars[-1], "bottom")
    landing = via_stack(top, "met1", "met2", db.DBox(tail.left + 0.6, tail.bottom, tail.left + 1.1, tail.top))
    rect(top, "met2", drop.left, landing.bottom, drop.right, drop.top)
    rect(top, "met2", drop.left, landing.bottom, landing.right, landing.top)

    # enb: enable inverter drains, clamp and header gates
    enn_drain, enp_drain = pin(xenn, "d"), pin(xenp, "d")
    rect(top, "met1", enn_drain.left, enn_drain.bottom + 0.12, enp_drain.right, enn_drain.bottom + 0.34)
    clamp_gate, head_gate = pin(xclamp, "g"), pin(xhead, "g")
    enb = rect(top, "met1", clamp_gate.left, head_gate.bottom, head_gate.right, head_gate.top)
    rect(top, "met1", enp_drain.left, enp_drain.top - 0.1, enp_drain.right, enb.bottom + 0.1)

    # top: header drain to the lvt source
    p_source, head_drain = pin(xp, "s"), pin(xhead, "d")
    rect(top, "met1", head_drain.left, head_drain.top - 0.1, head_drain.right, p_source.bottom + 0.1)

    # en
    enn_gate, enp_gate = pin(xenn, "g"), pin(xenp, "g")
    en = rect(top, "met1", enn_gate.left, enp_gate.bottom, enp_gate.right, enp_gate.top)

    label(top, "met1", "vdd", ntap)
    label(top, "met1", "vss", ptap)
    label(top, "met1", "en", en)
    label(top, "met3", "in", pin(plates[0], "bottom", "met3"))
    label(top, "met2", "mid", landing)

    os.makedirs(OUT, exist_ok=True)
    layout.write(os.path.join(OUT, "lazosc_sqin.gds"))


if __name__ == "__main__":
    main()
