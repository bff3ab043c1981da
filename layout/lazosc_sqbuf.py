import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices
from devices import label, mosfet, place, tap_strip, via_stack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# nmos column, a gap for the signal and the pmos column; rows run down from the second stage
TAP_LEFT = 0.0
NMOS_RIGHT = 2.71
PMOS_LEFT = 3.71
LANE = (NMOS_RIGHT + 0.37, NMOS_RIGHT + 0.63)
INVERTER_Y = 10.5
HEADER_Y = 7.5
SHARP_TOP = 7.35
NAND_TOP = 5.65
ENABLE_TOP = 3.96
DRIVER_TOP = 2.02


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
    top = layout.create_cell("lazosc_sqbuf")

    # second stage, drawn as the first
    xn = place(top, mosfet(layout, "nfet_01v8", 0.42, 1.5, gate="top"), NMOS_RIGHT - 2.08, INVERTER_Y)
    xp = flipped(top, mosfet(layout, "pfet_01v8_lvt", 1, 1.5, gate="top"), PMOS_LEFT + 2.08, INVERTER_Y)
    header_right = PMOS_LEFT + 1.79 + 0.73
    xhead = flipped(top, mosfet(layout, "pfet_01v8", 2, 0.15, gate="bottom"), header_right, HEADER_Y)

    # sharpener, nand and driver
    sharpener_n = mosfet(layout, "nfet_01v8", 0.42, 0.5, gate="top")
    sharpener_p = mosfet(layout, "pfet_01v8", 0.84, 0.5, gate="top")
    logic_n = mosfet(layout, "nfet_01v8", 0.84, 0.15, gate="top")
    logic_p = mosfet(layout, "pfet_01v8", 0.84, 0.15, gate="top")
    xn3 = place(top, sharpener_n, NMOS_RIGHT - 1.08, SHARP_TOP - 0.42)
    xp3 = flipped(top, sharpener_p, PMOS_LEFT + 1.08, SHARP_TOP - 0.84)
    xna = place(top, logic_n, NMOS_RIGHT - 0.73, NAND_TOP - 0.84)
    xpa = flipped(top, logic_p, PMOS_LEFT + 0.73, NAND_TOP - 0.84)
    xnb = flipped(top, logic_n, NMOS_RIGHT, ENABLE_TOP - 0.84)
    xpb = flipped(top, logic_p, PMOS_LEFT + 0.73, ENABLE_TOP - 0.84)
    xno = place(top, logic_n, NMOS_RIGHT - 0.73, DRIVER_TOP - 0.84)
    xpo = flipped(top, mosfet(layout, "pfet_01v8", 1.68, 0.15, gate="top"), PMOS_LEFT + 0.73, DRIVER_TOP - 1.68)

    # taps and the one well over the pmos column
    bottom = DRIVER_TOP - 1.68 - 0.2
    ptap = tap_strip(top, "ptap", db.DBox(TAP_LEFT, bottom, TAP_LEFT + 0.29, INVERTER_Y + 1.0))
    ntap_left = header_right + 0.34
    ntap = tap_strip(top, "ntap", db.DBox(ntap_left, bottom, ntap_left + 0.29, INVERTER_Y + 1.0))
    well = db.Region(top.begin_shapes_rec(devices.layer(layout, "nwell"))).bbox()
    top.shapes(devices.layer(layout, "nwell")).insert(well)

    # vss rails
    for device in (xn, xn3, xno):
        source = pin(device, "s")
        rect(top, "met1", ptap.left, source.bottom + 0.12, source.right, source.bottom + 0.34)

    # the enable nmos is flipped so that its drain lines up with the nand nmos source, and its own source
    # reaches the vss rail under it
    enable_source = pin(xnb, "s")
    rail = rect(top, "met1", ptap.left, enable_source.bottom - 0.43, enable_source.right, enable_source.bottom - 0.17)
    rect(top, "met1", enable_source.left, rail.bottom, enable_source.right, enable_source.bottom + 0.1)

    # vdd rails; the sharpener's runs under the header, so it keeps to the bottom of its diffusion
    source = pin(xhead, "s")
    rect(top, "met1", source.left, source.bottom + 0.3, ntap.right, source.bottom + 0.6)
    for device in (xp3, xpa, xpb, xpo):
        source = pin(device, "s")
        rect(top, "met1", source.left, source.bottom + 0.12, ntap.right, source.bottom + 0.38)

    # header held on from the vss rail, over the lane on met2
    head_gate = via_stack(top, "met1", "met2", pin(xhead, "g"))
    tie = via_stack(top, "met1", "met2", db.DBox(ptap.left, head_gate.bottom, ptap.right, head_gate.top))
    rect(top, "met2", tie.left, head_gate.bottom, head_gate.right, head_gate.top)

    # top: header drain to the lvt source
    p_source, head_drain = pin(xp, "s"), pin(xhead, "d")
    rect(top, "met1", head_drain.left, head_drain.top - 0.1, head_drain.right, p_source.bottom + 0.1)

    # mid on the second-stage gates
    n_gate, p_gate = pin(xn, "g"), pin(xp, "g")
    mid = rect(top, "met1", n_gate.left, p_gate.bottom, p_gate.right, p_gate.top)
    rect(top, "met1", n_gate.left, n_gate.top - 0.1, n_gate.right, mid.top)

    # mid2, sharp and gated: drains down the lane to the gates of the next row
    for drains, gates in (((xn, xp), (xn3, xp3)), ((xn3, xp3), (xna, xpa)), ((xna, xpa), (xno, xpo))):
        n_drain, p_drain = pin(drains[0], "d"), pin(drains[1], "d")
        bar = rect(top, "met1", n_drain.left, n_drain.bottom + 0.12, p_drain.right, n_drain.bottom + 0.34)
        n_gate, p_gate = pin(gates[0], "g"), pin(gates[1], "g")
        line = rect(top, "met1", n_gate.left, n_gate.bottom, p_gate.right, p_gate.top)
        rect(top, "met1", LANE[0], line.bottom, LANE[1], bar.top)

    # second nand pull-up on gated
    drain = pin(xpb, "d")
    rect(top, "met1", LANE[0], drain.bottom + 0.12, drain.right, drain.bottom + 0.38)

    # stack between the series nmos, left of their strips
    upper, lower = pin(xna, "s"), pin(xnb, "d")
    rect(top, "met1", upper.left - 0.285, lower.bottom + 0.12, upper.left, upper.top - 0.12)

    # en to the nand, on met2 over the lane
    n_enable = via_stack(top, "met1", "met2", pin(xnb, "g"))
    p_enable = via_stack(top, "met1", "met2", pin(xpb, "g"))
    en = rect(top, "met2", n_enable.left, n_enable.bottom, p_enable.right, n_enable.top)

    # clk
    n_drain, p_drain = pin(xno, "d"), pin(xpo, "d")
    clk = rect(top, "met1", n_drain.left, n_drain.bottom + 0.12, p_drain.right, n_drain.bottom + 0.34)

    label(top, "met1", "vdd", ntap)
    label(top, "met1", "vss", ptap)
    label(top, "met2", "en", en)
    label(top, "met1", "mid", mid)
    label(top, "met1", "clk", clk)

    os.makedirs(OUT, exist_ok=True)
    layout.write(os.path.join(OUT, "lazosc_sqbuf.gds"))


if __name__ == "__main__":
    main()
