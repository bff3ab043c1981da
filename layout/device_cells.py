import os

import klayout.db as db

import devices
from devices import cap_mim, guard_ring, label, mosfet, place, res_high_po, tap_strip, via_stack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")


def pin(pins, name, metal="met1", index=0):
    return [box for layer, box in pins[name] if layer == metal][index]


def new_top(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, top):
    layout.write(os.path.join(OUT, top.name + ".gds"))


def labelled_mosfet(name, kind, w, l, fingers, **options):
    layout, top = new_top(name)
    pins = place(top, mosfet(layout, kind, w, l, fingers, strap=True, ring=True, **options), 0, 0)
    label(top, "met2", "d", pin(pins, "d", "met2"))
    label(top, "met1", "g", pin(pins, "g"))
    label(top, "met2", "s", pin(pins, "s", "met2"))
    label(top, "met1", "b", pin(pins, "b"))
    write(layout, top)


def single_finger(name, w, l, gate):
    layout, top = new_top(name)
    pins = place(top, mosfet(layout, "nfet_01v8", w, l, 1, gate=gate, ring=True), 0, 0)
    for terminal in ("d", "g", "s", "b"):
        label(top, "met1", terminal, pin(pins, terminal))
    write(layout, top)


def pfet_with_strip():
    layout, top = new_top("dev_pfet")
    pins = place(top, mosfet(layout, "pfet_01v8", 1, 0.15, 2, strap=True), 0, 0)
    tap = tap_strip(top, "ntap", db.DBox(-0.63, -0.2, -0.34, 1.2))

    # one well over the device and its strip, so that no notch is left between them
    wells = db.Region(top.begin_shapes_rec(devices.layer(layout, "nwell")))
    top.shapes(devices.layer(layout, "nwell")).insert(wells.bbox())

    label(top, "met2", "d", pin(pins, "d", "met2"))
    label(top, "met1", "g", pin(pins, "g"))
    label(top, "met2", "s", pin(pins, "s", "met2"))
    label(top, "met1", "b", tap)
    write(layout, top)


def moscap():
    layout, top = new_top("dev_moscap")
    pins = place(top, mosfet(layout, "nfet_01v8", 25, 20, 2, gate="both", ring=True, strap=True), 0, 0)
    source, drain = pin(pins, "s", "met2"), pin(pins, "d", "met2")

    # source and drain bars meet on met2 at the left, then drop onto the ring
    ring = pin(pins, "b", "met1", 2)
    join = db.DBox(ring.left, source.bottom, drain.left + 0.3, drain.top)
    top.shapes(devices.layer(layout, "met2")).insert(join)
    via_stack(top, "met1", "met2", db.DBox(ring.left, source.bottom, ring.right, drain.top))
    label(top, "met1", "g", pin(pins, "g"))
    label(top, "met1", "b", pin(pins, "b"))
    write(layout, top)


def resistor(name, w, l):
    layout, top = new_top(name)
    pins = place(top, res_high_po(layout, w, l), 0, 0)
    x = round(w / 2 + 0.635 + 1.0, 3)
    tap = tap_strip(top, "ptap", db.DBox(x, -2.0, x + 0.29, 8.0))
    label(top, "met1", "a", pin(pins, "bottom"))
    label(top, "met1", "b", pin(pins, "top"))
    label(top, "met1", "sub", tap)
    write(layout, top)


def mim_array():
    layout, top = new_top("dev_mim")
    unit = cap_mim(layout, 10)
    pitch = 10 + 0.84
    plates = []
    for row in range(2):
        for column in range(2):
            plates.append(place(top, unit, column * pitch, row * pitch))

    # top plates joined on met4 across the gaps
    met4 = devices.layer(layout, "met4")
    first, last = pin(plates[0], "top", "met4"), pin(plates[3], "top", "met4")
    for row in range(2):
        y = row * pitch + 4.0
        top.shapes(met4).insert(db.DBox(first.left, y, last.right, y + 2.0))
    top.shapes(met4).insert(db.DBox(first.left + 4.0, first.bottom, first.left + 6.0, last.top))
    label(top, "met4", "top", first)
    label(top, "met3", "bot", pin(plates[0], "bottom", "met3"))
    write(layout, top)


def guarded():
    layout, top = new_top("dev_guard")
    pins = place(top, mosfet(layout, "nfet_01v8", 10, 1, 2, strap=True, ring=True), 0, 0)
    rings = [box for _, box in pins["b"]]
    inner = rings[0].dup()
    for box in rings[1:]:
        inner += box
    inner = inner.enlarged(1.0, 1.0)
    outer = guard_ring(top, "ntap", inner, well=False)
    label(top, "met2", "d", pin(pins, "d", "met2"))
    label(top, "met1", "g", pin(pins, "g"))
    label(top, "met2", "s", pin(pins, "s", "met2"))
    label(top, "met1", "b", pin(pins, "b"))
    label(top, "met1", "vdd", outer[0])
    write(layout, top)


def main():
    os.makedirs(OUT, exist_ok=True)
    labelled_mosfet("dev_nfet", "nfet_01v8", 2, 0.5, 4, gate="both", dummies=True)
    pfet_with_strip()
    labelled_mosfet("dev_pfet_lvt", "pfet_01v8_lvt", 5, 2, 2, gate="bottom", dummies=True)
    moscap()
    single_finger("dev_long", 0.42, 16, "top")
    single_finger("dev_short", 0.42, 0.15, "bottom")
    resistor("dev_res_0p35", 0.35, 400)
    resistor("dev_res_0p69", 0.69, 265)
    mim_array()
    guarded()


if __name__ == "__main__":
    main()
