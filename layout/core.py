# QUOSIX core layout in IHP SG13G2: two LNAs and six mixer quads, drawn with the kit's PCells
import math
import os
import sys

import pya

# Device sizes (um). Every drawn size comes from this table.
SIZES = {
    # LNA transistors: kind, total width, length, fingers
    "mcg": ("nmos", 80, 0.13, 8),
    "mcs": ("pmos", 140, 0.13, 50),
    "mcssink": ("nmos", 136, 0.13, 40),
    "mcsbias": ("pmos", 5.6, 0.13, 2),
    "mfdbias": ("pmos", 40, 2.0, 4),
    "msinkfeed": ("pmos", 40, 2.0, 4),
    "mtrim": ("pmos", 8, 0.5, 1),
    "msinkbias": ("nmos", 3.4, 0.13, 1),
    "mnfeed": ("pmos", 20, 2.0, 2),
    "mnbias": ("nmos", 16, 1.0, 2),
    "mtail": ("nmos", 48, 1.0, 6),
    "mcgfeed": ("pmos", 40, 2.0, 4),
    "mrep": ("nmos", 5, 0.13, 1),
    "msense": ("nmos", 8, 0.5, 1),
    "mref": ("nmos", 8, 0.5, 1),
    "mloadd": ("pmos", 4, 0.25, 1),
    "mloado": ("pmos", 4, 0.25, 1),
    # LNA resistors (rppd): width, length, series segments
    "rdc": (2.0, 4.7, 1),
    "rcs": (0.5, 38, 1),
    "rsink": (0.5, 38, 1),
    "rcg": (0.5, 38, 1),
    "rrep": (0.5, 19.45, 1),
    "rsense": (0.5, 19, 1),
    "rgain": (0.5, 39, 3),  # 117 um in the schematic, drawn folded
    "ro": (0.5, 38, 1),
    # LNA capacitors (cap_cmim): width, length
    "ccs": (44.7, 44.7),
    "ccsink": (44.7, 44.7),
    "ca": (7, 7),
    "cb": (36, 36),
    "cvcg": (36.5, 36.5),
    "cc": (58, 58),
    # mixer switch and its end dummy
    "switch": ("nmos", 56, 0.13, 8),
    "dummy": ("nmos", 14, 0.13, 2),
}

# Large LNA devices are drawn as parallel stripe groups, interleaved between the two LNAs
STRIPES = {"mcg": 2, "mcs": 2, "mcssink": 2, "switch": 2}

GDS = "build/layout/quosix_core.gds"

# Kit sheet resistances (ohm/sq, typical, from the kit's Magic extraction deck)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# via size, space, enclosure by the lower and by the upper metal
# (arrays of more than three rows and columns need 0.29 um between vias)
VIA_RULE = {"Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
            "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
            "TopVia1": (0.42, 0.42, 0.10, 0.42), "TopVia2": (0.90, 1.06, 0.50, 0.50)}
SPACE = {"Metal1": 0.18, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.6,
         "TopMetal1": 1.64, "TopMetal2": 2.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
wires = []  # (cell, layer, box, net) for the spacing check


def snap(value):
    return round(value * 200) / 200


def box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# Local drawing frame: an origin in a cell, optionally mirrored about its x axis (flip)
class Frame:
    def __init__(self, cell, x=0.0, y=0.0, flip=False):
        self.cell, self.x, self.y, self.flip = cell, x, y, flip

    def point(self, x, y):
        return (self.x + x, self.y + (-y if self.flip else y))

    def rect(self, layer, x0, y0, x1, y1, net=None):
        a = self.point(x0, y0)
        b = self.point(x1, y1)
        shape = box(a[0], a[1], b[0], b[1])
        self.cell.shapes(index[layer]).insert(shape)
        if net is not None:
            wires.append((self.cell, layer, shape, net))
        return shape

    def place(self, child, x, y, mirror=False):
        gx, gy = self.point(x, y)
        trans = pya.DCplxTrans(1, 0, self.flip != mirror, gx, gy)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def um(value):
    return f"{value:g}u"


def via_array(frame, via, x0, y0, x1, y1):
    size, space, _, _ = VIA_RULE[via]
    width, height = x1 - x0, y1 - y0
    columns = max(1, int((width - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((height - size) / (size + space) + 1e-6) + 1)
    left = x0 + (width - (columns * size + (columns - 1) * space)) / 2
    bottom = y0 + (height - (rows * size + (rows - 1) * space)) / 2
    for i in range(columns):
        for j in range(rows):
            cx, cy = left + i * (size + space), bottom + j * (size + space)
            frame.rect(via, cx, cy, cx + size, cy + size)


# Metal pads from metal index low to high (1 = Metal1) over one box, with via arrays
def stack(frame, x0, y0, x1, y1, low, high, net):
    for level in range(low, high + 1):
        frame.rect(METALS[level - 1], x0, y0, x1, y1, net)
    for level in range(low, high):
        via = VIAS[level - 1]
        _, _, lower, upper = VIA_RULE[via]
        margin = max(lower, upper)
        via_array(frame, via, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def label(cell, layer, x, y, text):
    number, _ = LAYERS[layer]
    pin = layout.layer(number, 2)
    cell.shapes(pin).insert(pya.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))
    cell.shapes(pin).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


# MOS device with its gate, drain and source wiring. Local frame: active from y = 0 to the
# finger width, near side (gate bar, straps) at +y, far side (source bar) at -y.
def mos(frame, x, size_key, source="near", source_bar=0.3, rail=None, dummy_sides=()):
    kind, width, length, fingers = SIZES[size_key]
    width, fingers = width / STRIPES.get(size_key, 1), fingers // STRIPES.get(size_key, 1)
    finger = width / fingers
    device = pcell(kind, w=um(width), l=um(length), ng=fingers)
    frame.place(device, x, 0)
    strips = sorted({round(s.bbox().center().x * layout.dbu, 3) for s in device.each_shape(index["Metal1"])})
    polys = sorted({(round(s.bbox().left * layout.dbu, 3), round(s.bbox().right * layout.dbu, 3))
                    for s in device.each_shape(index["GatPoly"])})
    strips = [x + s for s in strips]
    polys = [(x + a, x + b) for a, b in polys]
    sources, drains = strips[0::2], strips[1::2]
    top = finger
    gate_x = strips[-1] + 0.6

    # drains: widened strips, via columns, Metal2 strips and bar
    if finger < 0.6:
        rows = [top / 2]
    else:
        count = int((top - 0.3 - 0.19) / 0.45) + 1
        rows = [0.15 + 0.095 + k * 0.45 for k in range(count)]
    for d in drains:
        if dummy_sides:
            frame.rect("Metal1", d - 0.08, -0.5, d + 0.08, top)
            continue
        if finger < 0.6:
            # a narrow finger's drain pad is widened to meet the Metal1 minimum area
            frame.rect("Metal1", d - 0.125, -0.01, d + 0.125, top + 0.01)
        else:
            frame.rect("Metal1", d - 0.105, 0, d + 0.105, top)
        for r in rows:
            frame.rect("Via1", d - 0.095, r - 0.095, d + 0.095, r + 0.095)
        frame.rect("Metal2", d - 0.145, rows[0] - 0.145, d + 0.145, rows[-1] + 0.145)
    middle = top / 2
    if len(drains) > 1 and not dummy_sides:
        bar_y = rows[len(rows) // 2]
        frame.rect("Metal2", drains[0] - 0.145, bar_y - 0.15, drains[-1] + 0.145, bar_y + 0.15)
        middle = bar_y
    elif drains:
        middle = rows[len(rows) // 2]
    drain_x = drains[len(drains) // 2] if drains else None

    # sources: strips to the far-side bar
    for s in sources:
        frame.rect("Metal1", s - 0.08, -0.2 - source_bar, s + 0.08, 0)
    frame.rect("Metal1", sources[0] - 0.08, -0.2 - source_bar, sources[-1] + 0.08, -0.2)
    if rail is not None:
        frame.rect("Metal1", sources[0] - 0.08, rail, sources[-1] + 0.08, -0.2)
    near_source = source == "near"
    if near_source:
        s = sources[0]
        frame.rect("Metal1", s - 0.08, top, s + 0.08, top + 0.49)
        frame.rect("Metal1", s - 0.105, top + 0.2, s + 0.105, top + 0.49)
        frame.rect("Via1", s - 0.095, top + 0.25, s + 0.095, top + 0.44)

    # gate: poly bar, contacts, Metal1 bar
    poly_left, poly_right = polys[0][0], polys[-1][1] + 0.5
    frame.rect("GatPoly", poly_left, top + 0.10, poly_right, top + 0.49)
    bar_left = sources[0] + 0.30 if near_source else strips[0] - 0.08
    bar_right = gate_x + 0.145
    if dummy_sides:
        bar_left, bar_right = strips[0] - 1.2, strips[-1] + 1.2
    contact = max(poly_left + 0.07, bar_left + 0.05)
    while contact + 0.16 <= poly_right - 0.07:
        frame.rect("Cont", contact, top + 0.215, contact + 0.16, top + 0.375)
        contact += 0.34
    frame.rect("Metal1", bar_left, top + 0.2, bar_right, top + 0.49)
    if dummy_sides:
        frame.rect("Metal1", strips[0] - 1.2, -0.2 - source_bar, strips[-1] + 1.2, -0.2)
        for side in dummy_sides:
            edge = strips[0] - 1.2 if side < 0 else strips[-1] + 0.9
            frame.rect("Metal1", edge, -0.2 - source_bar, edge + 0.3, top + 0.49)
        return None
    frame.rect("Via1", gate_x - 0.095, top + 0.25, gate_x + 0.095, top + 0.44)
    pins = {"G": (gate_x, top + 0.345), "D": (drain_x, middle)}
    if near_source:
        pins["S"] = (sources[0], top + 0.345)
    return {"pins": pins, "sources": (sources[0], sources[-1])}


# rppd resistor, body from local y = 0 down to -length, near pin above y = 0.
# Returns the near and far pin strap points (Metal2) at the near end.
def resistor(frame, x, width, length):
    device = pcell("rppd", w=um(width), l=um(length), b=0)
    frame.place(device, x, 0, mirror=True)
    near = (x + width / 2, 0.28)
    far = (x + width / 2, -length - 0.28)
    return near, far


def strap(frame, layer, x, y0, y1, net, width):
    frame.rect(layer, x - width / 2, y0, x + width / 2, y1, net)


# MIM capacitor with its two terminals brought out as Metal4 strap points on one side.
# side = -1 puts the terminals below the capacitor, +1 above. Returns (top, bottom) points.
def capacitor(frame, x, y, width, length, side, top_net, bottom_net):
    device = pcell("cmim", w=um(width), l=um(length))
    frame.place(device, x, y)
    edge = y if side < 0 else y + length
    top_x = x + 1.8
    bottom_x = x + width - 0.4

    # top plate: TopMetal1 tab over a Metal5 island
    tab_end = edge + side * 6.0
    island = edge + side * 3.2
    # larger PCells inset their top plate by 0.55 um, so the tab reaches 1 um into the plate
    frame.rect("TopMetal1", top_x - 1.2, edge - side * 1.0, top_x + 1.2, tab_end, top_net)
    frame.rect("Metal5", top_x - 1.2, island, top_x + 1.2, tab_end, top_net)
    via_array(frame, "TopVia1", top_x - 1.2 + 0.42, min(island, tab_end) + 0.42,
              top_x + 1.2 - 0.42, max(island, tab_end) - 0.42)
    low, high = min(island, tab_end), max(island, tab_end)
    frame.rect("Metal4", top_x - 1.0, low + 0.3, top_x + 1.0, high - 0.3, top_net)
    via_array(frame, "Via4", top_x - 0.95, low + 0.35, top_x + 0.95, high - 0.35)

    # bottom plate: Metal5 tab
    plate_edge = edge + side * 0.6
    frame.rect("Metal5", bottom_x - 1.0, plate_edge, bottom_x + 1.0, tab_end, bottom_net)
    low, high = min(plate_edge, tab_end), max(plate_edge, tab_end)
    frame.rect("Metal4", bottom_x - 1.0, low + 1.0, bottom_x + 1.0, high - 0.3, bottom_net)
    via_array(frame, "Via4", bottom_x - 0.95, low + 1.05, bottom_x + 0.95, high - 0.35)
    return (top_x, tab_end - side * 1.0), (bottom_x, tab_end - side * 1.0)


# LNA pair floor plan (um, in the pair's own frame, x across the whole core). The common-gate,
# common-source and sink devices and Ca, Cb of the two LNAs are interleaved in the middle of
# their rows; the other devices sit in mirrored halves, LNA 1 on the left.
PAIR_WIDTH = 552.0
GAP = 1.5
SHARED = {"vdd", "vss", "rfp", "rfn", "ref025", "ref06", "ibcs", "ibfd"}
# Channel tracks from the NMOS row up to the PMOS row (net, width), one for each LNA unless
# shared: the outputs, then nets of the NMOS row alone, nets of both rows, the PMOS row alone.
TRACKS = [("outp", 0.4), ("outn", 0.4),
          ("rfp", 2.0), ("rfn", 2.0), ("cgp", 0.4), ("cgn", 0.4), ("sinkgp", 0.4), ("sinkgn", 0.4),
          ("vss", 3.0), ("tail", 0.4), ("repsrc", 0.4), ("cms", 0.4), ("ref06", 0.4),
          ("drainp", 2.0), ("drainn", 2.0), ("sinkbias", 0.4), ("nbias", 0.4), ("vcg", 0.4),
          ("mirror", 0.4), ("cmc", 0.4),
          ("ibfd", 0.4), ("csgp", 0.4), ("csgn", 0.4), ("ibcs", 0.4), ("ref025", 0.4), ("vdd", 3.0)]
# LNA 1 and 2 alternate so that each device pair has one centroid: 1 2 2 1 on each side
INTERLEAVE = [("p", 1), ("p", 2), ("n", 2), ("n", 1), ("n", 1), ("n", 2), ("p", 2), ("p", 1)]

# NMOS row below the channel: size, gate, drain, source (None: the vss rail)
SMALL_N = [("msinkbias", "sinkbias", "sinkbias", None), ("mnbias", "nbias", "nbias", None),
           ("mtail", "nbias", "tail", None), ("mrep", "vcg", "vcg", "repsrc"),
           ("msense", "cms", "cmc", "tail"), ("mref", "ref06", "mirror", "tail")]
# PMOS row above the channel, every source on the vdd rail: size, gate, drain
SMALL_P = [("msinkfeed", "ibfd", "sinkbias"), ("mtrim", "cmc", "sinkbias"),
           ("mnfeed", "ibfd", "nbias"), ("mcgfeed", "ibfd", "vcg"), ("mloadd", "mirror", "mirror"),
           ("mloado", "mirror", "cmc")]
# resistors beside the PMOS row: size, near-end net, far-end net
RESISTORS = [("rdc", "rfp", "vss"), ("rcs", "ibcs", "csgp"), ("rsink", "sinkbias", "sinkgp"),
             ("rcg", "vcg", "cgp"), ("rsense", "drainp", "cms"), ("ro", "outp", "ref025"),
             ("rrep", "repsrc", "vss"), ("rgain", "cmc", "mirror"), ("ro", "outn", "ref025"),
             ("rsense", "drainn", "cms"), ("rcg", "vcg", "cgn"), ("rsink", "sinkbias", "sinkgn"),
             ("rcs", "ibcs", "csgn"), ("rdc", "rfn", "vss")]
# capacitors above the PMOS row: size, top plate, bottom plate
CAPS_LOW = [("ccs", "csgp", "rfn"), ("ccsink", "sinkgp", "rfn"), ("cvcg", "vcg", "vss"),
            ("ccsink", "sinkgn", "rfp"), ("ccs", "csgn", "rfp")]
CAPS_CB = ("cb", "cg{side}", "vss")
CAPS_CA = ("ca", "drain{side}", "cg{side}")
# DC blocks below the NMOS row, two in parallel for each side
CAPS_OUT = [("cc", "drainp", "outp"), ("cc", "drainp", "outp"), ("cc", "drainn", "outn"), ("cc", "drainn", "outn")]


def own(net, lna):
    return net if net in SHARED else f"{net}{lna}"


def mos_span(size_key):
    kind, width, length, fingers = SIZES[size_key]
    return fingers // STRIPES.get(size_key, 1) * (0.38 + length) + 1.35


def row_n():
    devices = [(size, own(g, 1), own(d, 1), s and own(s, 1)) for size, g, d, s in SMALL_N]
    for side, lna in INTERLEAVE:
        devices.append(("mcg", own(f"cg{side}", lna), own(f"drain{side}", lna), f"rf{side}"))
    for side, lna in INTERLEAVE:
        devices.append(("mcssink", own(f"sinkg{side}", lna), own(f"drain{side}", lna), None))
    devices += [(size, own(g, 2), own(d, 2), s and own(s, 2)) for size, g, d, s in reversed(SMALL_N)]
    return devices


# The LNAs' shared bias diodes sit in the middle of the CS stripes: the CS reference at
# the centroid of the devices it sets, the feed diode's two halves either side of it.
CENTRE_P = [("mfdbias", "ibfd", "ibfd"), ("mcsbias", "ibcs", "ibcs"), ("mfdbias", "ibfd", "ibfd")]


def row_p():
    devices = [(size, own(g, 1), own(d, 1)) for size, g, d in SMALL_P]
    for k, (side, lna) in enumerate(INTERLEAVE):
        if k == len(INTERLEAVE) // 2:
            devices += CENTRE_P
        devices.append(("mcs", own(f"csg{side}", lna), own(f"drain{side}", lna)))
    devices += [(size, own(g, 2), own(d, 2)) for size, g, d in reversed(SMALL_P)]
    return devices


# Strap points of a device drawn by mos() at x, before it is drawn
def strap_points(size_key, x):
    kind, width, length, fingers = SIZES[size_key]
    strips = [x + 0.15 + k * (0.38 + length) for k in range(fingers // STRIPES.get(size_key, 1) + 1)]
    drains = strips[1::2]
    return {"G": strips[-1] + 0.6, "D": drains[len(drains) // 2], "S": strips[0]}


def row_straps(devices, x):
    points = []
    for size, gate, drain, *source in devices:
        at = strap_points(size, x)
        points += [(at["G"], gate), (at["D"], drain)]
        if source and source[0]:
            points.append((at["S"], source[0]))
        x += mos_span(size) + GAP
    return points, x


# The PMOS row sits over the NMOS row. It is shifted until no strap of one row crosses a
# strap of the other on its way to a deeper track, and no two straps of one net run closer
# than the Metal2 space (0.26 um straps 0.21 um apart) to a shared track.
def pmos_shift(n_start, order):
    n_points, n_end = row_straps(row_n(), n_start)
    p_points, p_end = row_straps(row_p(), 0.0)
    centred = n_start + (n_end - n_start - p_end) / 2

    def clear(xn, tn, xp, tp):
        gap = abs(xn - xp)
        if tn == tp:
            return gap > 0.5
        return gap > 0.55 or order[tp] >= order[tn]

    for step in range(200):
        shift = centred + 0.05 * step
        if all(clear(xn, tn, xp + shift, tp) for xn, tn in n_points for xp, tp in p_points):
            return shift
    raise RuntimeError("no PMOS row shift clears the NMOS straps")


def packed(sizes, gap, width):
    total = sum(sizes) + gap * (len(sizes) - 1)
    x = (width - total) / 2
    starts = []
    for size in sizes:
        starts.append(x)
        x += size + gap
    return starts


# Tap strip under a device row's source bars, strapped on Metal2 along its length and tied
# to the supply track at both ends of the row
def rail(frame, tap, start, end, net, direction):
    # taps other than 1 um tall stall Magic's extraction
    frame.place(pcell(tap, w=um(end - start + 4.0), l="1u"), start - 2.0, -2.3)
    frame.rect("Metal2", start - 1.8, -4.0, end + 1.8, -1.4, net)
    frame.rect("Metal3", start - 1.8, -4.0, end + 1.8, -1.4, net)
    via_array(frame, "Via1", start - 1.6, -2.1, end + 1.6, -1.5)
    via_array(frame, "Via2", start - 1.6, -3.9, end + 1.6, -1.5)
    return [("Metal2", *frame.point(x, -2.7), net, direction, 1.0) for x in (start - 1.3, end + 1.3)]


def draw_lna_pair():
    cell = layout.create_cell("quosix_lna_pair")
    straps = []  # (layer, x, y, net, direction to the channel)
    taps = {}

    # DC blocks and the LNA output pads
    out_y = 8.0
    frame = Frame(cell)
    caps = [(size, own(t, 1), own(b, 1)) for size, t, b in CAPS_OUT]
    caps += [(size, own(t, 2), own(b, 2)) for size, t, b in reversed(CAPS_OUT)]
    pads = {}
    for x, (size, top, bottom) in zip(packed([SIZES[c[0]][0] for c in caps], 8.0, PAIR_WIDTH), caps):
        width, length = SIZES[size]
        t, b = capacitor(frame, x, out_y, width, length, +1, top, bottom)
        straps += [("Metal4", t[0], t[1], top, +1), ("Metal4", b[0], b[1], bottom, +1)]
        tab_x = x + width / 2
        frame.rect("Metal5", tab_x - 2.0, out_y - 6.0, tab_x + 2.0, out_y - 0.6, bottom)
        frame.rect("TopMetal1", tab_x - 2.0, out_y - 6.0, tab_x + 2.0, out_y - 2.1, bottom)
        via_array(frame, "TopVia1", tab_x - 1.58, out_y - 5.58, tab_x + 1.58, out_y - 2.52)
        pads.setdefault(bottom, []).append(tab_x)
    for net, xs in pads.items():
        frame.rect("TopMetal1", min(xs) - 2.0, out_y - 6.0, max(xs) + 2.0, out_y - 3.5, net)
        taps[net] = (min(xs) - 2.0, max(xs) + 2.0, out_y - 6.0)
    cc_top = out_y + max(SIZES[c[0]][1] for c in caps) + 6.0

    # NMOS row and its substrate rail
    n_base = cc_top + 5.0
    frame = Frame(cell, 0, n_base)
    x = (PAIR_WIDTH - row_straps(row_n(), 0.0)[1]) / 2
    n_start = start = x
    for size, gate, drain, source in row_n():
        placed = mos(frame, x, size, source="near" if source else "rail", rail=None if source else -1.4)
        pins = placed["pins"]
        straps += [("Metal2", *frame.point(*pins["G"]), gate, +1), ("Metal2", *frame.point(*pins["D"]), drain, +1)]
        if source:
            straps.append(("Metal2", *frame.point(*pins["S"]), source, +1))
        x += mos_span(size) + GAP
    n_end = x
    straps += rail(frame, "ptap1", start, n_end, "vss", +1)
    n_top = n_base + max(SIZES[d[0]][1] / SIZES[d[0]][3] for d in row_n()) + 0.49

    # channel
    y = n_top + 1.5
    track_y = {}
    for net, width in TRACKS:
        for lna in ((0,) if net in SHARED else (1, 2)):
            name = net if net in SHARED else f"{net}{lna}"
            track_y[name] = (y + width / 2, width)
            y += width + 0.45
    channel_top = y

    # PMOS row and its well tap
    p_far = max(SIZES[d[0]][1] / SIZES[d[0]][3] for d in row_p()) + 0.49
    p_base = channel_top + 1.0 + p_far
    frame = Frame(cell, 0, p_base, flip=True)
    order = {net: k for k, net in enumerate(track_y)}
    x = pmos_shift(n_start, order)
    p_start = start = x
    for size, gate, drain in row_p():
        placed = mos(frame, x, size, source="rail", rail=-1.4)
        pins = placed["pins"]
        straps += [("Metal2", *frame.point(*pins["G"]), gate, -1), ("Metal2", *frame.point(*pins["D"]), drain, -1)]
        x += mos_span(size) + GAP
    p_end = x
    straps += rail(frame, "ntap1", start, p_end, "vdd", -1)
    frame.rect("NWell", start - 3.0, -3.0, p_end + 3.0, p_far + 0.5)

    # resistors, near ends toward the channel: LNA 1 left of the rows, LNA 2 right, mirrored
    r_base = channel_top + 1.5
    frame = Frame(cell, 0, r_base, flip=True)
    group = [(size, own(a, 1), own(b, 1)) for size, a, b in RESISTORS]
    group_width = sum(SIZES[size][2] * (SIZES[size][0] + 2.2) + 0.8 for size, _, _ in group)
    r_top = r_base
    for x, resistors in ((min(n_start, p_start) - 6.0 - group_width, group),
                         (max(n_end, p_end) + 6.0, [(size, own(a, 2), own(b, 2)) for size, a, b in reversed(RESISTORS)])):
        for size, near_net, far_net in resistors:
            width, length, segments = SIZES[size]
            points = []
            for k in range(segments):
                near, far = resistor(frame, x, width, length)
                points.append((x, width, near, far))
                x += width + 2.2
            r_top = max(r_top, r_base + length + 1.0)
            # series segments meet alternately at the far and near ends
            for k in range(segments - 1):
                a, b = points[k], points[k + 1]
                end_y = a[3][1] if k % 2 == 0 else a[2][1]
                frame.rect("Metal1", a[2][0], end_y - 0.15, b[2][0], end_y + 0.15)
            first, last = points[0], points[-1]
            straps.append(("Metal2", *frame.point(*first[2]), near_net, -1))
            frame.rect("Via1", first[2][0] - 0.095, first[2][1] - 0.095, first[2][0] + 0.095, first[2][1] + 0.095)
            far_point = last[3] if segments % 2 == 1 else last[2]
            frame.rect("Via1", far_point[0] - 0.095, far_point[1] - 0.095, far_point[0] + 0.095, far_point[1] + 0.095)
            if segments % 2 == 1:
                return_x = last[0] + last[1] + 0.6
                frame.rect("Metal2", far_point[0] - 0.145, far_point[1] - 0.15, return_x + 0.13, far_point[1] + 0.15, far_net)
                frame.rect("Metal2", return_x - 0.13, far_point[1] - 0.15, return_x + 0.13, 0.28 + 0.13, far_net)
                straps.append(("Metal2", *frame.point(return_x, 0.28), far_net, -1))
            else:
                straps.append(("Metal2", *frame.point(*far_point), far_net, -1))
            x += 0.8

    # capacitor rows, terminals facing the channel
    frame = Frame(cell)
    low_y = max(r_top, p_base + 3.0) + 8.0
    caps = [(size, own(t, 1), own(b, 1)) for size, t, b in CAPS_LOW]
    caps += [(size, own(t, 2), own(b, 2)) for size, t, b in reversed(CAPS_LOW)]
    for x, (size, top, bottom) in zip(packed([SIZES[c[0]][0] for c in caps], 8.0, PAIR_WIDTH), caps):
        width, length = SIZES[size]
        t, b = capacitor(frame, x, low_y, width, length, -1, top, bottom)
        straps += [("Metal4", t[0], t[1], top, -1), ("Metal4", b[0], b[1], bottom, -1)]
    high_y = low_y + max(SIZES[c[0]][1] for c in caps) + 9.0
    caps = []
    for size, top, bottom in (CAPS_CB, CAPS_CA):
        for side, lna in INTERLEAVE[:4]:
            caps.append((size, own(top.format(side=side), lna), own(bottom.format(side=side), lna)))
    sizes = [SIZES[c[0]][0] for c in caps]
    for x, (size, top, bottom) in zip(packed(sizes, 8.0, PAIR_WIDTH), caps):
        width, length = SIZES[size]
        t, b = capacitor(frame, x, high_y, width, length, -1, top, bottom)
        straps += [("Metal4", t[0], t[1], top, -1), ("Metal4", b[0], b[1], bottom, -1)]

    # straps into the channel, then the tracks
    reach = {}
    for layer, sx, sy, net, direction, *wide in straps:
        ty, tw = track_y[net]
        via = "Via2" if layer == "Metal2" else "Via3"
        width = wide[0] if wide else 0.26 if layer == "Metal2" else 0.4
        end_y = ty + direction * (tw / 2 if wide else 0.145)
        start_y = sy - direction * 0.145
        strap(frame, layer, sx, min(start_y, end_y), max(start_y, end_y), net, width)
        if wide:
            via_array(frame, via, sx - width / 2 + 0.05, ty - tw / 2 + 0.05, sx + width / 2 - 0.05, ty + tw / 2 - 0.05)
        else:
            frame.rect(via, sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
        reach.setdefault(net, []).append(sx)
    # vss spines leave at both edges for the mixers
    ty, tw = track_y["vss"]
    for x in (1.0, PAIR_WIDTH - 1.0):
        reach["vss"].append(x)
        frame.rect("Metal4", x - 0.5, -2.0, x + 0.5, ty + tw / 2, "vss")
        via_array(frame, "Via3", x - 0.45, ty - tw / 2 + 0.05, x + 0.45, ty + tw / 2 - 0.05)
    extent = {}
    for net, (ty, tw) in track_y.items():
        xs = reach.get(net)
        if not xs:
            continue
        extent[net] = (min(xs) - 0.4, max(xs) + 0.4)
        frame.rect("Metal3", extent[net][0], ty - tw / 2, extent[net][1], ty + tw / 2, net)
    info = {"taps": taps, "tracks": track_y, "extent": extent}
    return cell, info


# Mixer quad: each switch in two stripes, common-centroid p1 n1 n2 p2 p2 n2 n1 p1 between two
# dummies, with a substrate tap at each end. Frame y = 0 is the active edge on the bus side;
# the bus side is +y and the LO and baseband side is -y.
QUAD_PITCH = 4.2
QUAD_ORDER = ["p1", "n1", "n2", "p2", "p2", "n2", "n1", "p1"]
QUAD_SWITCHES = {"p1": ("rfp", "lop", "bbp"), "n1": ("rfp", "lon", "bbn"),
                 "n2": ("rfn", "lon", "bbp"), "p2": ("rfn", "lop", "bbn")}
QUAD_FIRST = 5.5
QUAD_X = {"dummy_left": 2.0, "dummy_right": QUAD_FIRST + len(QUAD_ORDER) * QUAD_PITCH + 0.2}
QUAD_TRACKS = {"bbp": -9.2, "bbn": -10.7, "vss_a": -11.8, "lop": -12.7, "vss_b": -13.6, "lon": -14.5,
               "vss_c": -15.4}
QUAD_TRACK_WIDTH = {"bbp": 1.0, "bbn": 1.0}
QUAD_LEFT, QUAD_RIGHT = -1.0, QUAD_X["dummy_right"] + 4.5
STACK_X = {"bbp": 12.0, "bbn": 20.0}
STUB_X = {"lop": 28.0, "lon": 34.0}
STRAP_WIDTH = 2.0
DRAINS = {}  # baseband net: drain strap x of each stripe, for the route figures
LO_TOP = -16.6
TIE_Y = -4.0  # the substrate tie strip, from here to 1 um nearer the switches


def draw_quad():
    cell = layout.create_cell("quosix_mixer_quad")
    frame = Frame(cell, flip=True)
    top = SIZES["switch"][1] / SIZES["switch"][3]
    rf_pads = []
    for k, name in enumerate(QUAD_ORDER):
        rf, lo, bb = QUAD_SWITCHES[name]
        placed = mos(frame, QUAD_FIRST + k * QUAD_PITCH, "switch", source="far", source_bar=2.2)
        left, right = placed["sources"]
        stack(frame, left - 0.08, -2.4, right + 0.08, -0.2, 1, 6, rf)
        rf_pads.append(((left + right) / 2, rf))
        DRAINS.setdefault(bb, []).append(placed["pins"]["D"][0])
        for pin, net in (("G", lo), ("D", bb)):
            px, py = placed["pins"][pin]
            ty = -QUAD_TRACKS[net]
            frame.rect("Metal2", px - 0.13, py - 0.145, px + 0.13, ty + 0.145, net)
            frame.rect("Via2", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
    mos(frame, QUAD_X["dummy_left"], "dummy", source="rail", dummy_sides=(-1,))
    mos(frame, QUAD_X["dummy_right"], "dummy", source="rail", dummy_sides=(+1,))

    # substrate taps, tied to the dummies and down to the vss tracks
    for x_tap, bar in ((QUAD_LEFT, QUAD_X["dummy_left"] + 0.15 - 0.9), (QUAD_RIGHT - 1.0, None)):
        frame.place(pcell("ptap1", w="1u", l=um(top + 1.0)), x_tap, -0.5)
        if bar is not None:
            frame.rect("Metal1", x_tap + 0.5, -0.5, bar, top + 0.49)
        else:
            edge = QUAD_X["dummy_right"] + 0.15 + 0.51 * 2 + 0.9
            frame.rect("Metal1", edge, -0.5, x_tap + 0.5, top + 0.49)
        center = x_tap + 0.5
        via_array(frame, "Via1", center - 0.2, 0.0, center + 0.2, top - 0.5)
        frame.rect("Metal2", center - 0.3, -0.3, center + 0.3, -LO_TOP + 0.145, "vss")
        for net in ("vss_a", "vss_b", "vss_c"):
            ty = -QUAD_TRACKS[net]
            frame.rect("Via2", center - 0.095, ty - 0.095, center + 0.095, ty + 0.095)
        frame.rect("Via2", center - 0.095, -LO_TOP - 0.095, center + 0.095, -LO_TOP + 0.095)

    # Substrate tie strip along the bus side of the quad, 3 um from the switches' active and
    # tied to both end taps: the end taps alone leave the middle switches more than 20 um
    # from a tie (SG13G2 Layout Rules, section 7.2, rule LU.b)
    frame.place(pcell("ptap1", w=um(QUAD_RIGHT - QUAD_LEFT), l="1u"), QUAD_LEFT, TIE_Y)
    for x_tap in (QUAD_LEFT, QUAD_RIGHT - 1.0):
        frame.rect("Metal1", x_tap + 0.2, TIE_Y + 0.5, x_tap + 0.8, 0.0)

    # quad tracks, every one across the whole quad
    for net, y in QUAD_TRACKS.items():
        half = QUAD_TRACK_WIDTH.get(net, 0.4) / 2
        frame.rect("Metal3", QUAD_LEFT + 0.1, -y - half, QUAD_RIGHT - 0.1, -y + half,
                   "vss" if net.startswith("vss") else net)

    # baseband stacks up to TopMetal1
    for net, x in STACK_X.items():
        y = QUAD_TRACKS[net]
        via_array(frame, "Via3", x - 1.4, -y - 0.45, x + 1.4, -y + 0.45)
        stack(Frame(cell), x - 1.5, y - 1.5, x + 1.5, y + 1.5, 4, 6, net)

    # LO stub heads
    for net, x in STUB_X.items():
        y = QUAD_TRACKS[net]
        frame.rect("Via3", x - 0.095, -y - 0.095, x + 0.095, -y + 0.095)
    return cell, rf_pads


# Core floor plan: mixer pairs in the middle, output buses above them, LO lines and baseband
# joiners below. Mixer name, LNA, LO pair (lop, lon), baseband pair.
MIXERS = [("a1", 1, ("g1p", "g1n"), ("bap", "ban")), ("a2", 2, ("g2p", "g2n"), ("bap", "ban")),
          ("b1", 1, ("g2p", "g2n"), ("bbp", "bbn")), ("b2", 2, ("g3p", "g3n"), ("bbp", "bbn")),
          ("c1", 1, ("g3p", "g3n"), ("bcp", "bcn")), ("c2", 2, ("g1n", "g1p"), ("bcp", "bcn"))]
CORE_WIDTH = PAIR_WIDTH
QUAD_Y = 48.0
PAIR_GAP = 12.0
BUS_WIDTH = 6.0
# bottom edge above the quads: 6 um buses 5 um apart, the space that the kit's layout rules
# (SG13G2 Layout Rules, section 5.25, rule TM2.bR) ask beside a TopMetal2 line wider than
# 5 um over a run of more than 50 um
BUSES = {"l2n": 6.0, "l2p": 17.0, "l1n": 28.0, "l1p": 39.0}
LO_ORDER = ["vss", "g1p", "vss", "g2p", "vss", "g3p", "vss", "g1n", "vss", "g2n", "vss", "g3n", "vss"]
LO_PITCH, LO_WIDTH = 1.2, 0.5
JOIN_Y = {"p": -41.0, "n": -35.0}  # bottom edges of the baseband joiners
JOIN_WIDTH = 4.0
LNA_Y = QUAD_Y + 45.0


def quad_origins():
    pair_width = 2 * (QUAD_RIGHT - QUAD_LEFT) + 2.0
    row = 3 * pair_width + 2 * PAIR_GAP
    left = (CORE_WIDTH - row) / 2 - QUAD_LEFT
    origins = {}
    for k, (name, *_rest) in enumerate(MIXERS):
        pair, second = divmod(k, 2)
        base = left + pair * (pair_width + PAIR_GAP)
        if second:
            # mirror image of the first quad about the pair's centre line
            centre = base + QUAD_LEFT + pair_width / 2
            origins[name] = (2 * centre - base, True)
        else:
            origins[name] = (base, False)
    return origins


def draw_core():
    top = layout.create_cell("quosix_core")
    frame = Frame(top)
    lna, info = draw_lna_pair()
    quad, rf_pads = draw_quad()
    tracks = info["tracks"]
    top.insert(pya.DCellInstArray(lna.cell_index(), pya.DCplxTrans(1, 0, False, 0, LNA_Y)))

    # LNA drops onto the output buses. Each leaves its pad bar where no mixer strap runs, as
    # near as it can to the middle of its own mixers' straps, which balances the three paths.
    origins = quad_origins()
    busy = [ox + (-1 if turned else 1) * px for ox, turned in origins.values() for px, _ in rf_pads]
    drops = {}
    for number in (1, 2):
        for side in ("p", "n"):
            bar_left, bar_right, tap_y = info["taps"][f"out{side}{number}"]
            candidates = [bar_left + 2.0 + 0.5 * k for k in range(int((bar_right - bar_left - 4.0) / 0.5) + 1)]
            own_straps = [origins[name][0] + (-1 if origins[name][1] else 1) * px
                          for name, lna, *_ in MIXERS if lna == number for px, rf in rf_pads if rf[2] == side]
            centre = sum(own_straps) / len(own_straps)
            free = [c for c in candidates if all(abs(c - b) > 2.0 + STRAP_WIDTH / 2 + 1.7 for b in busy)]
            x = min(free, key=lambda c: abs(c - centre))
            y = LNA_Y + tap_y
            net = f"l{number}{side}"
            bottom = QUAD_Y + BUSES[net]
            frame.rect("TopMetal1", x - 2.0, bottom, x + 2.0, y + 0.5, net)
            via_array(frame, "TopVia2", x - 1.5, bottom + 0.5, x + 1.5, bottom + BUS_WIDTH - 0.5)
            drops[net] = x

    # mixer quads, their bus straps, LO stubs and baseband straps
    lo_bottom = QUAD_Y + LO_TOP - LO_PITCH * (len(LO_ORDER) - 1)
    lo_y = {}
    taps = {}
    for name, number, (lop, lon), (bbp, bbn) in MIXERS:
        ox, turned = origins[name]
        if turned:
            trans = pya.DCplxTrans(1, 180, True, ox, QUAD_Y)
        else:
            trans = pya.DCplxTrans(1, 0, False, ox, QUAD_Y)
        top.insert(pya.DCellInstArray(quad.cell_index(), trans))
        sign = -1 if turned else 1
        for px, rf in rf_pads:
            x = ox + sign * px
            net = f"l{number}{rf[2]}"
            bottom = QUAD_Y + BUSES[net]
            half = STRAP_WIDTH / 2
            frame.rect("TopMetal1", x - half, QUAD_Y + 0.2, x + half, bottom + BUS_WIDTH, net)
            via_array(frame, "TopVia2", x - half + 0.5, bottom + 0.5, x + half - 0.5, bottom + BUS_WIDTH - 0.5)
            taps.setdefault((net, name), []).append(x)
        for role, net in (("lop", lop), ("lon", lon)):
            x = ox + sign * STUB_X[role]
            frame.rect("Metal4", x - 0.2, lo_bottom - 0.3, x + 0.2, QUAD_Y + QUAD_TRACKS[role] + 0.2, net)
            line = [k for k, n in enumerate(LO_ORDER) if n == net][0]
            y = QUAD_Y + LO_TOP - LO_PITCH * line
            frame.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for role, net in (("bbp", bbp), ("bbn", bbn)):
            x = ox + sign * STACK_X[role]
            join = QUAD_Y + JOIN_Y[role[-1]]
            frame.rect("TopMetal1", x - 1.5, join, x + 1.5, QUAD_Y + QUAD_TRACKS[role] - 1.5, net)
            via_array(frame, "TopVia2", x - 1.0, join + 0.5, x + 1.0, join + JOIN_WIDTH - 0.5)
            taps.setdefault((net, name), []).append(x)

    # output buses, each from its drop to its farthest mixer strap
    for net, bottom in BUSES.items():
        xs = [drops[net]] + [x for (tap_net, _), taps_x in taps.items() if tap_net == net for x in taps_x]
        frame.rect("TopMetal2", min(xs) - 2.0, QUAD_Y + bottom, max(xs) + 2.0, QUAD_Y + bottom + BUS_WIDTH, net)

    # LO lines with vss between them, all across the core
    for k, net in enumerate(LO_ORDER):
        y = QUAD_Y + LO_TOP - LO_PITCH * k
        frame.rect("Metal3", 0.0, y - LO_WIDTH / 2, CORE_WIDTH, y + LO_WIDTH / 2, net)
        lo_y.setdefault(net, []).append(y)
    # vss spines from the LNA channels down both edges
    for x in (1.0, CORE_WIDTH - 1.0):
        frame.rect("Metal4", x - 0.5, lo_bottom - 0.5, x + 0.5, LNA_Y - 2.0, "vss")
        for y in lo_y["vss"]:
            via_array(frame, "Via3", x - 0.45, y - 0.2, x + 0.45, y + 0.2)

    # baseband joiners, one pair of nets for each pair of quads
    joiners = {}
    for (net, name), xs in taps.items():
        if net.startswith("b"):
            joiners.setdefault(net, []).extend(xs)
    for net, xs in joiners.items():
        bottom = QUAD_Y + JOIN_Y[net[-1]]
        frame.rect("TopMetal2", min(xs) - 1.5, bottom, max(xs) + 1.5, bottom + JOIN_WIDTH, net)

    # port labels, on the middle of each track that the two LNAs share
    for net in ("vdd", "vss", "rfp", "rfn", "ref025", "ref06", "ibcs", "ibfd"):
        left, right = info["extent"][net]
        x = (left + right) / 2
        y = LNA_Y + tracks[net][0]
        frame.rect("Metal3", x - 0.2, y - tracks[net][1] / 2, x + 0.2, y + tracks[net][1] / 2)
        label(top, "Metal3", x, y, net)
    for net in ("g1p", "g2p", "g3p", "g1n", "g2n", "g3n"):
        y = lo_y[net][0]
        frame.rect("Metal3", 0.0, y - LO_WIDTH / 2, 0.6, y + LO_WIDTH / 2)
        label(top, "Metal3", 0.3, y, net)
    for net, xs in joiners.items():
        bottom = QUAD_Y + JOIN_Y[net[-1]]
        x = (min(xs) + max(xs)) / 2
        frame.rect("TopMetal2", x - 1.0, bottom, x + 1.0, bottom + JOIN_WIDTH)
        label(top, "TopMetal2", x, bottom + JOIN_WIDTH / 2, net)
    return top, {"drops": drops, "taps": taps, "joiners": joiners, "info": info}


# The wires of each net, merged, by cell and layer: (cell name, layer, {net: region})
def net_regions():
    groups = {}
    merged = []
    for cell, layer, shape, net in wires:
        groups.setdefault((cell.cell_index(), layer), {}).setdefault(net, []).append(shape)
    for (cell_index, layer), nets in groups.items():
        regions = {}
        for net, shapes in nets.items():
            region = pya.Region()
            for shape in shapes:
                region.insert(shape.to_itype(layout.dbu))
            regions[net] = region.merged()
        merged.append((layout.cell(cell_index).name, layer, regions))
    return merged


def where(region):
    return region.bbox().to_dtype(layout.dbu)


# Same-layer spacing between wires of different nets, drawn in one cell
def check_spacing(nets):
    problems = []
    for cell_name, layer, regions in nets:
        names = sorted(regions)
        gap = int(round(SPACE[layer] / layout.dbu))
        for i, a in enumerate(names):
            grown = regions[a].sized(gap)
            for b in names[i + 1:]:
                hit = grown & regions[b]
                if not hit.is_empty():
                    problems.append(f"spacing: {cell_name} {layer}: {a} near {b} at {where(hit)}")
    return problems


# Wide lines, SG13G2 Layout Rules section 5.25, rule TM2.bR: at least 5 um between two
# TopMetal2 lines where one is wider than 5 um and they run side by side for more than 50 um.
# Layer: (rule, width above which it holds, space, parallel run above which it holds).
WIDE_SPACE = {"TopMetal2": ("TM2.bR", 5.0, 5.0, 50.0)}


def check_wide_space(nets):
    problems = {}  # one line for each gap, where both lines are wide
    for cell_name, layer, regions in nets:
        if layer not in WIDE_SPACE:
            continue
        rule, *sizes = WIDE_SPACE[layer]
        width, space, run = (int(round(v / layout.dbu)) for v in sizes)
        for a, region in sorted(regions.items()):
            # the parts of net a wider than the rule's width
            wide = region.sized(-(width // 2)).sized(width // 2)
            if wide.is_empty():
                continue
            for b in sorted(regions):
                if b == a:
                    continue
                pairs = wide.separation_check(regions[b], space, False, pya.Region.Euclidian, None, run + 1, None)
                for pair in pairs.each():
                    box = pair.bbox().to_dtype(layout.dbu)
                    key = (cell_name, layer, min(a, b), max(a, b), str(box))
                    problems.setdefault(key, f"{rule}: {cell_name} {layer}: wide {a} {pair.distance() * layout.dbu:.2f} um"
                                             f" from {b} at {box}")
    return list(problems.values())


# Substrate ties, SG13G2 Layout Rules section 7.2, rule LU.b: every part of N+ active outside
# the NWell lies within 20 um of a p+ substrate tie. The reach of a tie is its shape grown by a
# 64-sided polygon inside the 20 um circle: a part farther than 20 um is always reported, and
# one up to 0.12% nearer may be reported too.
TIE_REACH = 20.0


def check_ties(top):
    def flat(name):
        return pya.Region(top.begin_shapes_rec(index[name])).merged()

    activ, psd, nwell = flat("Activ"), flat("pSD"), flat("NWell")
    n_active = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    radius = TIE_REACH / layout.dbu
    circle = pya.Polygon([pya.Point(int(radius * math.cos(2 * math.pi * k / 64)),
                                    int(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    far = n_active - ties.minkowski_sum(circle)
    return [f"LU.b: {top.name} N+ active farther than {TIE_REACH:g} um from a substrate tie at {where(pya.Region(part))}"
            for part in far.each()]


# Route resistance of the drawn wide routes, from the kit's sheet resistances
def route_resistance(routes):
    sheet_bus, sheet_strap = SHEET["TopMetal2"], SHEET["TopMetal1"]
    rows = []
    drops = routes["drops"]
    for (net, mixer), xs in sorted(routes["taps"].items()):
        if net.startswith("l"):
            bus = sum(abs(x - drops[net]) for x in xs) / len(xs) * sheet_bus / BUS_WIDTH
            length = BUSES[net] + BUS_WIDTH / 2 - 0.2
            strap_r = length * sheet_strap / STRAP_WIDTH / len(xs)
            rows.append((net, mixer, bus + strap_r))
        else:
            xs_all = routes["joiners"][net]
            port = (min(xs_all) + max(xs_all)) / 2
            role = "bbp" if net.endswith("p") else "bbn"
            length = (QUAD_TRACKS[role] - 1.5) - (JOIN_Y[net[-1]] + JOIN_WIDTH / 2)
            strap_r = length * sheet_strap / 3.0
            join_r = abs(xs[0] - port) * sheet_bus / JOIN_WIDTH
            # quad track from the stripes' drains to the stack, the stripes taken in parallel
            drains = DRAINS[role]
            track_r = sum(abs(d - STACK_X[role]) for d in drains) / len(drains) ** 2 * SHEET["Metal3"] / QUAD_TRACK_WIDTH[role]
            rows.append((net, mixer, track_r + strap_r + join_r))
    return rows


# Picture of the built GDS (klayout -zz -r layout/core.py -rd picture=doc/layout.png)
def draw_picture(path):
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(path, 900, 560)


def main():
    if globals().get("picture"):
        draw_picture(globals()["picture"])
        return
    top, routes = draw_core()
    nets = net_regions()
    problems = check_spacing(nets) + check_wide_space(nets) + check_ties(top)
    for problem in problems:
        print(problem)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    bbox = top.dbbox()
    print(f"quosix_core {bbox.width():.1f} x {bbox.height():.1f} um, written to {GDS}")
    if os.environ.get("ROUTE_REPORT"):
        for net, mixer, ohms in route_resistance(routes):
            print(f"route {net} {mixer} {ohms:.3f} ohm")
    if problems:
        sys.exit(1)


main()
