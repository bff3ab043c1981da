import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

LABEL_DATATYPE = 5
PIN_DATATYPE = 16

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between each metal and the next: name, size, space, enclosure below, enclosure above
CUTS = {
    "li": ("mcon", 170, 190, 0, 60),
    "met1": ("via", 150, 170, 85, 85),
    "met2": ("via2", 200, 200, 85, 65),
    "met3": ("via3", 200, 200, 90, 65),
}

# width and area of each metal, in nm and nm^2
METAL_MINIMUM = {
    "li": (170, 56100),
    "met1": (140, 83000),
    "met2": (140, 67600),
    "met3": (300, 240000),
    "met4": (300, 240000),
}

KINDS = {
    "nfet_01v8": {"implant": "nsdm", "well": None, "vt": None, "tap": "ptap"},
    "pfet_01v8": {"implant": "psdm", "well": "nwell", "vt": None, "tap": "ntap"},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "vt": "lvtn", "tap": "ntap"},
}

GRID = 5

# diffusion contact row: licon 0.17 with 0.06 to the gate and to the diffusion edge
CONTACT = 170
CONTACT_SPACE = 170
SD_WIDTH = 290

# gate bar: its contacts sit 0.235 off the diffusion, which p+ needs (licon.9 and psdm.5a)
BAR_GAP = 155
BAR_HEIGHT = 330
POLY_ENDCAP = 130

TAP_CLEARANCE = 340
TAP_WIDTH = 290
IMPLANT_ENCLOSURE = 125
NWELL_ENCLOSURE = 180
NWELL_MINIMUM = 840


def nm(value):
    count = round(value * 1000)
    if count % GRID:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return count


def um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def snap_down(value):
    return (value // GRID) * GRID


def snap_up(value):
    return -snap_down(-value)


def layer(layout, name, datatype=None):
    number, purpose = LAYERS[name]
    return layout.layer(number, purpose if datatype is None else datatype)


def draw(cell, name, box):
    if box.width() > 0 and box.height() > 0:
        cell.shapes(layer(cell.layout(), name)).insert(box)


def cut_positions(low, high, size, space):
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + snap_down((high - low - used) // 2)
    return [start + i * (size + space) for i in range(count)]


def cut_array(cell, name, box, size, space):
    xs = cut_positions(box.left, box.right, size, space)
    ys = cut_positions(box.bottom, box.top, size, space)
    for x in xs:
        for y in ys:
            draw(cell, name, db.Box(x, y, x + size, y + size))
    if not xs or not ys:
        return None
    return db.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def grow(box, dx, dy=None):
    return box.enlarged(dx, dx if dy is None else dy)


class Device:
    """A drawn device: its cell and, for each terminal, a list of (layer, DBox) in the cell's um."""

    def __init__(self, cell):
        self.cell = cell
        self.pins = {}

    def add(self, name, metal, box):
        self.pins.setdefault(name, []).append((metal, um(box)))


DRAWN = {}


def new_cell(layout, name):
    """Returns the device already drawn under name in layout, or a fresh Device to draw."""
    key = (layout, name)
    if key in DRAWN:
        return DRAWN[key], None
    device = Device(layout.create_cell(name))
    DRAWN[key] = device
    return device, device.cell


def place(parent, device, x, y, rotation=0, mirror=False):
    """Places device in parent with its origin at (x, y) um; returns its pins in parent's um."""
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(device.cell.cell_index(), transform))
    return {
        name: [(metal, transform * box) for metal, box in boxes]
        for name, boxes in device.pins.items()
    }


def size_name(value):
    return f"{value / 1000:g}".replace(".", "p")


def fit_metal(metal, box):
    width, area = METAL_MINIMUM[metal]
    box = grow(box, max(0, (width - box.width() + 1) // 2), max(0, (width - box.height() + 1) // 2))
    box = db.Box(snap_down(box.left), snap_down(box.bottom), snap_up(box.right), snap_up(box.top))
    while box.area() < area:
        if box.width() >= box.height():
            box = grow(box, GRID, 0)
        else:
            box = grow(box, 0, GRID)
    return box


def via_stack(cell, bottom, top, box):
    """Draws metal from bottom to top over box (um DBox) with as many cuts as fit between levels.

    Each level grows around box where one cut and its enclosure need more room; returns the top box."""
    box = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high]:
        _, size, _, below, above = CUTS[metal]
        need = size + 2 * max(below, above)
        box = grow(box, snap_up(max(0, need - box.width() + 1) // 2), snap_up(max(0, need - box.height() + 1) // 2))
    for metal in METALS[low:high + 1]:
        draw(cell, metal, fit_metal(metal, box))
    for metal in METALS[low:high]:
        name, size, space, below, above = CUTS[metal]
        cut_array(cell, name, grow(box, -max(below, above)), size, space)
    return um(fit_metal(top, box))


def label(cell, metal, text, box):
    """Labels a port on metal over box (um DBox) in cell, with a pin shape under the text."""
    layout = cell.layout()
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(box)
    cell.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, box.center().x, box.center().y))


def tap_strip(cell, kind, box):
    """A ptap or ntap strip over box (um DBox, short side 0.29 um or more) up to met1; returns its met1 box."""
    box = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    draw(cell, "tap", box)
    draw(cell, "psdm" if kind == "ptap" else "nsdm", grow(box, IMPLANT_ENCLOSURE))
    if kind == "ntap":
        draw(cell, "nwell", grow(box, NWELL_ENCLOSURE))
    # licon sits 0.12 in from the ends of the strip (licon.7)
    if box.height() >= box.width():
        cut_array(cell, "licon", grow(box, -60, -120), CONTACT, CONTACT_SPACE)
    else:
        cut_array(cell, "licon", grow(box, -120, -60), CONTACT, CONTACT_SPACE)
    cut_array(cell, "mcon", grow(box, -60), 170, 190)
    draw(cell, "li", box)
    draw(cell, "met1", box)
    return um(box)


def guard_ring(cell, kind, inner, width=TAP_WIDTH / 1000, well=True):
    """A closed ptap or ntap ring around inner (um DBox) up to met1; returns its four met1 sides.

    An ntap ring fills its whole inside with nwell unless well is False."""
    inner = db.Box(nm(inner.left), nm(inner.bottom), nm(inner.right), nm(inner.top))
    width = nm(width)
    outer = grow(inner, width)
    ring = db.Region(outer) - db.Region(inner)
    layout = cell.layout()
    cell.shapes(layer(layout, "tap")).insert(ring)
    implant = db.Region(grow(outer, IMPLANT_ENCLOSURE)) - db.Region(grow(inner, -IMPLANT_ENCLOSURE))
    cell.shapes(layer(layout, "psdm" if kind == "ptap" else "nsdm")).insert(implant)
    if kind == "ntap":
        if well:
            draw(cell, "nwell", grow(outer, NWELL_ENCLOSURE))
        else:
            inside = max(NWELL_ENCLOSURE, NWELL_MINIMUM - width - NWELL_ENCLOSURE)
            well_ring = db.Region(grow(outer, NWELL_ENCLOSURE)) - db.Region(grow(inner, -inside))
            cell.shapes(layer(layout, "nwell")).insert(well_ring)
    cell.shapes(layer(layout, "li")).insert(ring)
    cell.shapes(layer(layout, "met1")).insert(ring)

    sides = [
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]

    # the top and bottom rows keep 0.12 from the corners (licon.7), and the sides stop short of both
    for side in sides[:2]:
        cut_array(cell, "licon", grow(side, -120, -60), CONTACT, CONTACT_SPACE)
        cut_array(cell, "mcon", grow(side, -60), 170, 190)
    for side in sides[2:]:
        cut_array(cell, "licon", grow(side, -60, -110), CONTACT, CONTACT_SPACE)
        cut_array(cell, "mcon", grow(side, -60, -130), 170, 190)
    return [um(side) for side in sides]


def mosfet(layout, kind, w, l, fingers=1, gate="top", dummies=False, strap=False, ring=False, name=None):
    """A multi-finger MOSFET with shared source and drain strips, contacted up to met1.

    The diffusion starts at the origin, fingers run along y and the strips alternate s, d, s from the
    left. gate is "top", "bottom" or "both": a poly bar joins the fingers there and carries licon, li
    and met1 along its length. dummies adds a finger at each end whose gate and outer diffusion are
    tied to the end strip, so that LVS drops it as shorted. strap joins the sources and the drains on two met2 bars across the
    fingers (w of 0.74 um or more). ring draws the bulk tap ring. Pins: g, s, d, and b with ring."""
    spec = KINDS[kind]
    width, length = nm(w), nm(l)
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gate]
    if strap and width < 740:
        raise ValueError("strap needs w of 0.74 um or more")

    if name is None:
        name = f"{kind}_w{size_name(width)}_l{size_name(length)}_f{fingers}_{gate}"
        name += "_dummies" * dummies + "_strap" * strap + "_ring" * ring
    device, cell = new_cell(layout, name)
    if cell is None:
        return device

    gates = fingers + 2 * dummies
    pitch = length + SD_WIDTH
    diff = db.Box(0, 0, gates * pitch + SD_WIDTH, width)
    draw(cell, "diff", diff)
    draw(cell, spec["implant"], grow(diff, IMPLANT_ENCLOSURE))
    if spec["vt"]:
        draw(cell, spec["vt"], grow(diff, NWELL_ENCLOSURE))

    # dummy contacts go on the side with no gate bar, where there is one
    pad_side = {"top": "bottom", "bottom": "top", "both": "top"}[gate]

    def vertical(side, low, high):
        if side == "top":
            return width + low, width + high
        return -high, -low

    # gate fingers
    for index in range(gates):
        left = SD_WIDTH + index * pitch
        dummy = dummies and index in (0, gates - 1)
        reach = [pad_side] if dummy else sides
        top = width + (BAR_GAP + BAR_HEIGHT if "top" in reach else POLY_ENDCAP)
        bottom = -(BAR_GAP + BAR_HEIGHT if "bottom" in reach else POLY_ENDCAP)
        draw(cell, "poly", db.Box(left, bottom, left + length, top))

    # source and drain strips
    strips = []
    for index in range(gates + 1):
        left = index * pitch
        column = db.Box(left + 60, 60, left + 60 + CONTACT, width - 60)
        licons = cut_array(cell, "licon", column, CONTACT, CONTACT_SPACE)
        li = db.Box(column.left, licons.bottom - 80, column.right, licons.top + 80)
        draw(cell, "li", li)
        mcon_column = db.Box(column.left, max(li.bottom, 40), column.right, min(li.top, width - 40))
        cut_array(cell, "mcon", mcon_column, 170, 190)
        center = left + SD_WIDTH // 2
        metal = db.Box(center - 130, -20, center + 130, width + 20)
        draw(cell, "met1", metal)
        strips.append((li, metal))

    centers = {"s": [], "d": []}
    real = strips[1:-1] if dummies else strips
    for index, (li, metal) in enumerate(real):
        pin = "s" if index % 2 == 0 else "d"
        device.add(pin, "met1", metal)
        centers[pin].append(metal.center().x)

    # gate bars
    first = SD_WIDTH + dummies * pitch
    last = first + (fingers - 1) * pitch + length
    if last - first < 270:
        extra = snap_up((270 - (last - first) + 1) // 2)
        first, last = first - extra, last + extra
    contact_spans = {side: [] for side in ("top", "bottom")}
    for side in sides:
        low, high = vertical(side, BAR_GAP, BAR_GAP + BAR_HEIGHT)
        draw(cell, "poly", db.Box(first, low, last, high))
        row_low, row_high = vertical(side, BAR_GAP + 80, BAR_GAP + 250)
        licons = cut_array(cell, "licon", db.Box(first + 50, row_low, last - 50, row_high), CONTACT, CONTACT_SPACE)
        li = fit_metal("li", db.Box(licons.left - 80, row_low, licons.right + 80, row_high))
        draw(cell, "li", li)
        mcons = cut_array(cell, "mcon", li, 170, 190)
        metal = fit_metal("met1", db.Box(mcons.left - 60, row_low - 30, mcons.right + 60, row_high + 30))
        draw(cell, "met1", metal)
        device.add("g", "met1", metal)
        contact_spans[side].append(licons)

    # dummy ties: a poly pad over the outer strip, reached by that strip's li
    if dummies:
        row_low, row_high = vertical(pad_side, BAR_GAP + 80, BAR_GAP + 250)
        pad_low, pad_high = vertical(pad_side, BAR_GAP, BAR_GAP + BAR_HEIGHT)
        li_low, li_high = vertical(pad_side, BAR_GAP + 80, BAR_GAP + BAR_HEIGHT)
        for outer, inner in ((0, 1), (gates, gates - 1)):
            li, metal = strips[outer]
            left = outer * pitch
            if outer == 0:
                pad = db.Box(10, pad_low, SD_WIDTH + length, pad_high)
            else:
                pad = db.Box(left - length, pad_low, left + SD_WIDTH - 10, pad_high)
            draw(cell, "poly", pad)
            contact = db.Box(left + 60, row_low, left + 60 + CONTACT, row_high)
            draw(cell, "licon", contact)
            draw(cell, "li", db.Box(li.left, min(li.bottom, li_low), li.right, max(li.top, li_high)))
            contact_spans[pad_side].append(contact)
            # a short bridge, since a strip-high one over a long gate is wide metal (met1.3b)
            inner_metal = strips[inner][1]
            band = min(metal.height(), 500)
            middle = snap_down(metal.center().y)
            draw(cell, "met1", db.Box(min(metal.left, inner_metal.left), middle - band // 2,
                                      max(metal.right, inner_metal.right), middle + band // 2))

    for side, spans in contact_spans.items():
        if spans:
            low, high = vertical(side, BAR_GAP - 20, BAR_GAP + BAR_HEIGHT + 20)
            draw(cell, "npc", db.Box(min(b.left for b in spans) - 100, low, max(b.right for b in spans) + 100, high))

    # met2 straps
    if strap:
        for pin, via_low in (("s", 65), ("d", width - 215)):
            for x in centers[pin]:
                draw(cell, "via", db.Box(x - 75, via_low, x + 75, via_low + 150))
            bar = db.Box(min(centers[pin]) - 130, via_low - 85, max(centers[pin]) + 130, via_low + 235)
            draw(cell, "met2", bar)
            device.add(pin, "met2", bar)

    # bulk
    if ring:
        inner = grow(diff, TAP_CLEARANCE)
        for drawn, margin in (("poly", 200), ("li", 170), ("met1", 140), ("npc", 100)):
            region = db.Region(cell.begin_shapes_rec(layer(layout, drawn)))
            if not region.is_empty():
                inner += grow(region.bbox(), margin)
        for side in guard_ring(cell, spec["tap"], um(inner)):
            device.pins.setdefault("b", []).append(("met1", side))
    elif spec["well"]:
        well = grow(diff, NWELL_ENCLOSURE)
        well = grow(well, snap_up(max(0, NWELL_MINIMUM - well.width()) // 2),
                    snap_up(max(0, NWELL_MINIMUM - well.height()) // 2))
        draw(cell, "nwell", well)
    return device


def res_high_po(layout, w, l, name=None):
    """A straight res_high_po bar along y, body from y = 0 to l, heads contacted up to met1.

    Pins: bottom and top, the met1 of each head."""
    width, length = nm(w), nm(l)
    if name is None:
        name = f"res_high_po_w{size_name(width)}_l{size_name(length)}"
    device, cell = new_cell(layout, name)
    if cell is None:
        return device

    poly = db.Box(0, -2080, width, length + 2080)
    draw(cell, "poly", poly)
    draw(cell, "polyres", db.Box(0, 0, width, length))
    draw(cell, "psdm", grow(poly, 110))
    draw(cell, "npc", grow(poly, 95))
    rpm_half = max(width + 400, 1270) // 2
    draw(cell, "rpm", db.Box(width // 2 - rpm_half, -2280, width // 2 + rpm_half, length + 2280))

    # heads, with 0.19 by 2.0 um contacts
    contacts = cut_positions(80, width - 80, 190, 350)
    for pin, low, high in (("bottom", -2000, 0), ("top", length, length + 2000)):
        for x in contacts:
            draw(cell, "licon", db.Box(x, low, x + 190, high))
        draw(cell, "li", db.Box(0, low - 80, width, high + 80) & poly)
        mcons = cut_array(cell, "mcon", db.Box(80, low, width - 80, high), 170, 190)
        metal = db.Box(mcons.left - 40, mcons.bottom - 60, mcons.right + 40, mcons.top + 60)
        draw(cell, "met1", metal)
        device.add(pin, "met1", metal)
    return device


def cap_mim(layout, side, margin=0.42, name=None):
    """A square cap_mim_m3_1 unit, capm from (0, 0) to (side, side), bottom plate on met3.

    The top plate is reached through a via3 array on met4. margin is the met3 beyond capm: at the
    default, units placed side + 0.84 um apart share one bottom plate. Pins: top (met4), bottom (met3)."""
    size, margin = nm(side), nm(margin)
    if name is None:
        name = f"cap_mim_m3_1_{size_name(size)}_m{size_name(margin)}"
    device, cell = new_cell(layout, name)
    if cell is None:
        return device

    capm = db.Box(0, 0, size, size)
    draw(cell, "capm", capm)
    plate = grow(capm, margin)
    draw(cell, "met3", plate)
    cut_array(cell, "via3", grow(capm, -300), 200, 200)
    top = grow(capm, -200)
    draw(cell, "met4", top)
    device.add("top", "met4", top)
    device.add("bottom", "met3", plate)
    return device
