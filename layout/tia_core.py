# tia_core layout

import sys
from pathlib import Path

import klayout.db as db

# Device sizes
# Names are those of cells/tia_core.spice. A transistor is (total w, l, drawn
# fingers), and the drawn fingers need not equal the schematic's nf, because
# LVS compares the total width. XM1 and XM2 are split into two units each for
# the ABBA rows, so their finger count must be a multiple of four.
# A resistor is (w, l) and a MIM is (w, l), both in um.
FETS = {
    "XMcp": (12, 0.15, 2), "XMcn": (12, 0.15, 2),
    "XMsp": (12.8, 0.5, 2), "XMsn": (12.8, 0.5, 2),
    "XM1p": (48, 0.15, 4), "XM1n": (48, 0.15, 4),
    "XM2p": (70, 0.15, 12), "XM2n": (70, 0.15, 12),
    "XM3p": (120, 0.15, 24), "XM3n": (120, 0.15, 24),
}
FETS |= {f"XMt{n}": (80, 0.5, 8) for n in range(1, 11)}
FETS |= {f"XMf{side}{n}": (80, 0.5, 8) for side in "pn" for n in range(1, 4)}
RESISTORS = {
    "XRsp": (2, 14.15), "XRsn": (2, 14.15),
    "XR2p": (4, 2.9), "XR2n": (4, 2.9),
    "XRfbp": (2, 4.71), "XRfbn": (2, 4.71),
}
RESISTORS |= {f"XRt{n}": (2, 1.23) for n in range(1, 11)}
RESISTORS |= {f"XRf{side}{n}": (2, 1.23) for side in "pn" for n in range(1, 4)}
RESISTORS |= {f"XR1{side}{part}": (2, 16.92) for side in "pn" for part in "abcd"}
MIMS = {"XCfp": (12.8, 12.8), "XCfn": (12.8, 12.8), "XCip": (15.5, 15.5), "XCin": (15.5, 15.5)}

# Sink units of each half, from the centre outward, with their drain nets
# Follower sinks sit under the follower next to the pair, and the tail units
# outside them, because wire on the tail costs no differential bandwidth.
SINKS = {
    side: [(f"XMf{side}{n}", f"XRf{side}{n}", f"out{side}") for n in range(1, 4)]
    + [(f"XMt{n}", f"XRt{n}", "tail") for n in units]
    + [(f"XMs{side}", f"XRs{side}", f"sink{side}")]
    for side, units in (("p", range(1, 6)), ("n", range(6, 11)))
}

# R1 strips of the p half by column, counted from the centre in p coordinates
# A negative column is the mirror position in the n half. The order ABBA BAAB
# puts both chains on one centroid, and the chain runs a, b, c, d from vdd to n1.
R1_COLUMNS = {"a": -3, "b": -2, "c": 4, "d": 1}

# Dummy fingers at each end of a matched row
DUMMY_FINGERS = 2

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "tia_core.spice"

# Layers (GDS layer, datatype)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Rules, um
SD = 0.30             # source or drain strip between gates, licon 0.065 from poly
ENDCAP = 0.15         # poly past diffusion
BAR_GAP = 0.20        # diffusion to gate bar
BAR = 0.33            # gate bar height, licon with 0.08 poly around
TAP = 0.41            # tap strip height
TAP_GAP = 0.45        # diffusion to tap
IMPLANT = 0.125       # nsdm and psdm past diffusion or tap
HEAD = 2.08           # resistor head, 2.0 um licon slots and 0.08 poly
RES_GAP = 0.60        # between resistor strips
RPM_MARGIN = 0.20
MIM_PLATE = 0.30      # met3 past capm

# Cut layers: (size, space, enclosure by the metals on both sides)
CUTS = {
    "licon": (0.17, 0.17, 0.08),
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}


def nm(value):
    return int(round(value * 200)) * 5


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        return Box(-self.x1, self.y0, -self.x0, self.y1)

    def joined(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class Drawing:
    """Shapes in um. With mirror set, every shape is reflected about x = 0, so the
    n half is drawn by the same code as the p half, in the p half's coordinates."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.mirror = False

    def rect(self, layer, box):
        drawn = box.mirrored() if self.mirror else box
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(drawn.x0), nm(drawn.y0), nm(drawn.x1), nm(drawn.y1)))
        return box

    def label(self, metal, text, x, y):
        if self.mirror:
            x = -x
        index = self.layout.layer(*LABEL_LAYERS[metal])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cuts(self, layer, box, enclosure=None):
        size, space, default = CUTS[layer]
        margin = default if enclosure is None else enclosure
        room_x, room_y = box.width - 2 * margin, box.height - 2 * margin
        columns = max(1, int((room_x - size) / (size + space) + 1e-6) + 1)
        rows = max(1, int((room_y - size) / (size + space) + 1e-6) + 1)
        pitch = size + space
        x = nm(box.xc - ((columns - 1) * pitch + size) / 2)
        y = nm(box.yc - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x0, y0 = (x + column * nm(pitch)) / 1000, (y + row * nm(pitch)) / 1000
                self.rect(layer, Box(x0, y0, x0 + size, y0 + size))

    def via(self, box, low, high):
        """Metal from low up to high over box, with cuts between."""
        for layer in STACK[STACK.index(low):STACK.index(high) + 1]:
            self.rect(layer, box)
            if layer != low:
                self.cuts(CUT_BELOW[layer], box)


class Fet:
    """One diffusion island of vertical fingers, with a gate bar above or below.

    Strips alternate source and drain from the left, so an even finger count has
    sources at both ends. The units of a matched pair never share diffusion,
    since a shared strip would make a real device between two nets.
    """

    def __init__(self, x0, y0, finger, length, fingers, below=False):
        self.x0, self.y0, self.finger, self.length, self.fingers = x0, y0, finger, length, fingers
        self.pitch = length + SD
        self.x1 = x0 + fingers * length + (fingers + 1) * SD
        self.y1 = y0 + finger
        if below:
            self.bar = Box(x0 + SD, y0 - BAR_GAP - BAR, self.x1 - SD, y0 - BAR_GAP)
        else:
            self.bar = Box(x0 + SD, self.y1 + BAR_GAP, self.x1 - SD, self.y1 + BAR_GAP + BAR)
        self.strips = [x0 + SD / 2 + n * self.pitch for n in range(fingers + 1)]
        self.gate = Box(self.bar.x0, self.bar.y0 + 0.005, self.bar.x1, self.bar.y1 - 0.005)

    @property
    def box(self):
        return Box(self.x0, self.y0, self.x1, self.y1)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def strip(self, x, y0=None, y1=None):
        return Box(x - 0.13, self.y0 if y0 is None else y0, x + 0.13, self.y1 if y1 is None else y1)

    def draw(self, d, drain_band=None):
        """With drain_band, drain strips get met1 only over that band, which keeps
        the drain off the long met1 side walls of the source strips."""
        d.rect("diff", self.box)
        for n in range(self.fingers):
            x = self.x0 + SD + n * self.pitch
            d.rect("poly", Box(x, min(self.y0 - ENDCAP, self.bar.y0), x + self.length, max(self.y1 + ENDCAP, self.bar.y1)))
        d.rect("poly", self.bar)
        d.rect("npc", self.bar.grown(0.02))
        contact = Box(self.bar.x0, self.bar.y0 + 0.08, self.bar.x1, self.bar.y1 - 0.08)
        d.cuts("licon", contact, 0.08)
        d.rect("li", contact)
        d.cuts("mcon", contact.grown(0, 0.06), 0.06)
        d.rect("met1", self.gate)
        inner = Box(self.x0, self.y0 + 0.06, self.x1, self.y1 - 0.06)
        for index, x in enumerate(self.strips):
            column = Box(x - 0.085, inner.y0, x + 0.085, inner.y1)
            d.cuts("licon", column, 0)
            d.rect("li", column.grown(0, 0.08))
            y0, y1 = self.y0, self.y1
            if drain_band is not None and index % 2:
                y0, y1 = max(y0, drain_band.y0 - 0.1), min(y1, drain_band.y1 + 0.1)
            d.cuts("mcon", Box(column.x0, y0 + 0.1, column.x1, y1 - 0.1), 0)
            d.rect("met1", self.strip(x, y0, y1))


def implant_row(d, boxes, y_tap):
    """nsdm over the islands of a row, and psdm over its tap strip, abutting half way."""
    x0, x1 = min(b.x0 for b in boxes), max(b.x1 for b in boxes)
    y0, y1 = min(b.y0 for b in boxes), max(b.y1 for b in boxes)
    middle = y0 - TAP_GAP / 2 if y_tap < y0 else y1 + TAP_GAP / 2
    d.rect("nsdm", Box(x0 - IMPLANT, middle, x1 + IMPLANT, y1 + IMPLANT if y_tap < y0 else y0 - IMPLANT))


def tap(d, box, reach=None):
    """A p+ substrate tap strip, met1 on top; its psdm reaches up or down to the y given."""
    d.rect("tap", box)
    psdm = box.grown(IMPLANT + 0.075, IMPLANT)
    if reach is not None:
        psdm = psdm.joined(Box(psdm.x0, reach, psdm.x1, reach))
    d.rect("psdm", psdm)
    contact = Box(box.x0 + 0.06, box.yc - 0.085, box.x1 - 0.06, box.yc + 0.085)
    d.cuts("licon", contact, 0.08)
    d.rect("li", contact)
    d.cuts("mcon", contact, 0.06)
    d.rect("met1", box)


def resistor(d, x0, y0, width, length):
    """A vertical res_high_po strip; returns its poly and the met1 of its bottom and top heads.

    The poly resistor marker (66/13) is exactly l long, which is what Magic
    extracts. Magic takes the whole head as one contact and wants it 2.16 um
    past the body, so the licon slots are 2.0 um long.
    """
    body = Box(x0, y0 + HEAD, x0 + width, y0 + HEAD + length)
    poly = Box(x0, y0, x0 + width, body.y1 + HEAD)
    d.rect("poly", poly)
    d.rect("polyres", body)
    heads = []
    for y_inner, y_outer in ((body.y0, poly.y0), (body.y1, poly.y1)):
        slot_y = (y_inner - 2.0, y_inner) if y_outer < y_inner else (y_inner, y_inner + 2.0)
        slots = max(1, int((width - 0.16 - 0.19) / 0.36 + 1e-6) + 1)
        start = x0 + (width - (slots - 1) * 0.36 - 0.19) / 2
        for n in range(slots):
            x = nm(start + n * 0.36) / 1000
            d.rect("licon", Box(x, slot_y[0], x + 0.19, slot_y[1]))
        inner = y_inner - 0.08 if y_outer < y_inner else y_inner + 0.08
        d.rect("li", Box(x0, inner, x0 + width, y_outer))
        metal = Box(x0 + 0.06, min(inner, y_outer) + 0.1, x0 + width - 0.06, max(inner, y_outer) - 0.1)
        d.cuts("mcon", metal, 0.06)
        heads.append(d.rect("met1", metal))
    return poly, heads


def resistor_marks(d, polys):
    """rpm, psdm and npc over a group of strips."""
    group = polys[0]
    for poly in polys[1:]:
        group = group.joined(poly)
    d.rect("rpm", group.grown(RPM_MARGIN))
    d.rect("psdm", group.grown(0.11))
    d.rect("npc", group.grown(0.095))


def mim(d, x0, y0, width, length):
    """A cap_mim_m3_1 of capm w by l: returns the met4 top plate (c0) and the met3 bottom plate."""
    capm = Box(x0, y0, x0 + width, y0 + length)
    d.rect("capm", capm)
    bottom = d.rect("met3", capm.grown(MIM_PLATE))
    top = d.rect("met4", capm.grown(-0.06))
    d.cuts("via3", capm, 0.14)
    return top, bottom


# Floorplan, um
GAP = 0.5             # between islands of different devices
UNIT_GAP = 0.34       # between units of a matched row
CENTRE_GAP = 0.8      # between the halves of a row, under the vss spine
SPINE = 1.0           # half width of the vss spine on met3
RES_CENTRE = 3.2      # between the inner resistor strips
RF_GAP = 1.0          # between R2 and Rf, room for the vdd spine edge
MIM_GAP = 1.8         # between MIMs, Magic asks 1.34 from capm to the other plate
WIRE = 0.6            # signal verticals on met3
RAIL = 1.6            # vss rail under the sink row, met1 to met3

# Tail and follower current: 1.25 mA and 0.75 mA a side
# The kit allows 2.8 mA/um on met1 and met2 and 6.8 mA/um on met3 and met4 at
# 90 C, and 0.29 to 0.48 mA a cut. Current wires are 1.5 um wide so that each
# landing holds nine via2 or via3 cuts, near 0.14 mA a cut for the tail.
POWER = 1.5
SINK_BAND = 1.5


def snap(value):
    return nm(value) / 1000


def finger(name):
    w, length, fingers = FETS[name]
    return snap(w / fingers), length, fingers


def fet_width(length, fingers):
    return fingers * length + (fingers + 1) * SD


def bands(y0, height, count, gap=0.4, margin=0.2):
    size = snap((height - 2 * margin - (count - 1) * gap) / count)
    return [Box(0, y0 + margin + n * (size + gap), 0, y0 + margin + n * (size + gap) + size) for n in range(count)]


def across(x0, x1, band):
    return Box(x0, band.y0, x1, band.y1)


def drop(d, xs, band):
    for x in xs:
        d.via(Box(x - 0.13, band.y0, x + 0.13, band.y1), "met1", "met2")


def land(d, x, band, width=WIRE):
    # Pads on a 0.32 um gate track grow to 0.5 um, so that met3 still encloses via2 where a vertical ends.
    grow = max(0, (0.5 - band.height) / 2)
    d.via(Box(x - width / 2, band.y0 - grow, x + width / 2, band.y1 + grow), "met2", "met3")


def vertical(d, x, y0, y1, width=WIRE):
    d.rect("met3", Box(x - width / 2, y0, x + width / 2, y1))


def both(d, draw):
    for mirror in (False, True):
        d.mirror = mirror
        draw()
    d.mirror = False


def tie_dummy(d, dummy, tap_box, outward):
    """Source, drain and gate of a dummy to the tap strip of its row."""
    for x in dummy.strips:
        d.rect("met1", dummy.strip(x, min(tap_box.y0, dummy.y0), max(tap_box.y1, dummy.y1)))
    edge = dummy.x0 - 0.5 if outward < 0 else dummy.x1 + 0.24
    d.rect("met1", Box(edge, min(tap_box.y0, dummy.gate.y0), edge + 0.26, max(tap_box.y1, dummy.gate.y1)))
    d.rect("met1", Box(min(edge, dummy.gate.x0), dummy.gate.y0, max(edge + 0.26, dummy.gate.x1), dummy.gate.y1))


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def check_table():
    """Stop on a table that can't be drawn, and warn where it differs from the schematic."""
    for name in ("XM1p", "XM1n", "XM2p", "XM2n"):
        if FETS[name][2] % 4:
            raise SystemExit(f"{name} needs a multiple of four fingers for its ABBA row")
    for name, (w, _, fingers) in FETS.items():
        if w / fingers < 0.42:
            raise SystemExit(f"{name} has fingers under 0.42 um, which Magic extracts as a special_nfet_01v8")
    wanted = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            wanted[words[0]] = (number(values.get("w", "")), number(values.get("l", "")), number(values.get("m", "1")))
    drawn = {name: size[:2] for name, size in FETS.items()} | RESISTORS | MIMS
    for name, (w, length, times) in wanted.items():
        if name not in drawn:
            print(f"warning: {name} is in {SCHEMATIC.name} but has no place in the layout")
        elif None in (w, length, times):
            print(f"warning: the size of {name} in {SCHEMATIC.name} is not a plain number")
        elif abs(drawn[name][0] / (w * times) - 1) > 0.005 or abs(drawn[name][1] / length - 1) > 0.005:
            print(f"warning: {name} is w={drawn[name][0]} l={drawn[name][1]} here and w={w * times:g} l={length:g} in {SCHEMATIC.name}")
    for name in drawn:
        if name not in wanted:
            print(f"warning: {name} is drawn but is not in {SCHEMATIC.name}")


def devices_test(d):
    """Single devices on one cell: a finger row with dummies, a resistor and a MIM."""
    length, width, fingers = 0.15, 5.0, 4
    dummy_left = Fet(0, 0, width, length, DUMMY_FINGERS)
    fet = Fet(dummy_left.x1 + UNIT_GAP, 0, width, length, fingers)
    dummy_right = Fet(fet.x1 + UNIT_GAP, 0, width, length, DUMMY_FINGERS)
    for island in (dummy_left, fet, dummy_right):
        island.draw(d)
    tap_box = Box(-0.6, -TAP_GAP - TAP, dummy_right.x1 + 0.6, -TAP_GAP)
    tap(d, tap_box, -TAP_GAP / 2)
    implant_row(d, [dummy_left.box, dummy_right.box], tap_box.y0)
    tie_dummy(d, dummy_left, tap_box, -1)
    tie_dummy(d, dummy_right, tap_box, 1)

    # source and drain buses on met2
    source_bus = d.rect("met2", Box(fet.x0 - 0.5, 0.5, fet.x1 + 0.5, 1.5))
    drain_bus = d.rect("met2", Box(fet.x0 - 0.5, 3.0, fet.x1 + 0.5, 4.0))
    drop(d, fet.sources(), source_bus)
    drop(d, fet.drains(), drain_bus)
    gate_pad = Box(fet.gate.x0, fet.gate.y0, fet.gate.x0 + 0.5, fet.gate.y1)
    d.via(gate_pad, "met1", "met2")
    d.rect("met2", Box(gate_pad.x0, gate_pad.y0, gate_pad.x1, gate_pad.y1 + 1.0))
    d.label("met2", "g", gate_pad.xc, gate_pad.y1 + 0.5)
    d.label("met2", "s", source_bus.x0 + 0.2, source_bus.yc)
    d.label("met2", "d", drain_bus.x0 + 0.2, drain_bus.yc)
    d.label("met1", "vss", tap_box.x0 + 0.3, tap_box.yc)

    # resistor with its bottom head on vss
    x_res = dummy_right.x1 + 3.0
    poly, (bottom, top) = resistor(d, x_res, tap_box.y0, 2.0, 1.23)
    resistor_marks(d, [poly])
    d.rect("met1", Box(tap_box.x1 - 0.1, tap_box.y0, bottom.x0 + 0.3, tap_box.y1))
    d.label("met1", "r", top.xc, top.yc)

    # MIM
    top_plate, bottom_plate = mim(d, x_res + 5.0, 0, 7.0, 7.0)
    d.label("met4", "c0", top_plate.xc, top_plate.yc)
    d.label("met3", "c1", bottom_plate.x0 + 0.15, bottom_plate.yc)


def mirror_x0(x0, width):
    return -x0 - width


def core(d):
    # resistor row columns in p coordinates
    r1_width, r1_length = RESISTORS["XR1pa"]
    r2_width, r2_length = RESISTORS["XR2p"]
    rf_width, rf_length = RESISTORS["XRfbp"]
    columns = {k: snap(-RES_CENTRE / 2 - k * r1_width - (k - 1) * RES_GAP) for k in (1, 2, 3, 4)}
    r1_x0 = {role: columns[k] if k > 0 else mirror_x0(columns[-k], r1_width) for role, k in R1_COLUMNS.items()}
    r2_x0 = snap(columns[4] - RES_GAP - r2_width)
    rf_x0 = snap(r2_x0 - RF_GAP - rf_width)
    x_n1 = snap(r1_x0["d"] + r1_width / 2)
    x_n2 = snap(r2_x0 + r2_width / 2)
    x_plate = snap(rf_x0 + rf_width / 2)
    spine_half = snap(-r2_x0 + 0.2)

    # sink row levels
    rail = Box(0, 0, 0, RAIL)
    res_y0 = rail.y1 + 0.6
    sink_fets = [unit[0] for side in SINKS.values() for unit in side]
    sink_res = [unit[1] for side in SINKS.values() for unit in side]
    slot = min(RESISTORS[name][1] for name in sink_res)
    y_sink = snap(res_y0 + 2 * HEAD + slot + 1.0)
    sink_band = Box(0, snap(y_sink + 1.0), 0, snap(y_sink + 1.0 + SINK_BAND))

    # sink units, outward from the centre
    # A degeneration resistor longer than the slot under its unit stands beside it.
    units, straps, beside = {}, {}, {}
    for side in "pn":
        d.mirror = side == "n"
        x1 = -CENTRE_GAP / 2
        for name, res_name, drain in SINKS[side]:
            w_finger, length, fingers = finger(name)
            fet = Fet(snap(x1 - fet_width(length, fingers)), y_sink, w_finger, length, fingers)
            fet.draw(d, sink_band)
            strap = Box(fet.x0, y_sink - 0.8, fet.x1, y_sink - 0.3)
            d.rect("met1", strap)
            for x in fet.sources():
                d.rect("met1", fet.strip(x, strap.y0))
            drop(d, fet.drains(), sink_band)
            width, length = RESISTORS[res_name]
            if length > slot + 0.005:
                beside[side] = (fet, strap, res_name)
            else:
                poly, (bottom, top) = resistor(d, snap(fet.box.xc - width / 2), res_y0, width, length)
                resistor_marks(d, [poly])
                d.rect("met1", Box(bottom.x0, rail.y0, bottom.x1, bottom.y1))
                d.rect("met1", Box(top.x0, top.y0, top.x1, strap.y1))
            units[name] = fet
            x1 = fet.x0 - GAP
    d.mirror = False
    left = SINKS["p"]
    sink_x = min(units[name].x0 for name, _, _ in left) - 0.6
    gate = max((units[name].gate for name, _, _ in left), key=lambda box: box.y0)
    long_width = max(RESISTORS[res][0] for _, _, res in beside.values())
    long_x0 = snap(sink_x - 0.9 - long_width)
    outer = snap(long_x0 - 0.6 - POWER)

    # gates to vbn, with a met1 riser for a unit shorter than the row
    for side in "pn":
        d.mirror = side == "n"
        for name, _, _ in SINKS[side]:
            fet = units[name]
            if fet.gate.y0 < gate.y0 - 0.001:
                riser = Box(fet.box.xc - 0.25, fet.gate.y0, fet.box.xc + 0.25, gate.y1)
                d.rect("met1", riser)
                d.via(Box(riser.x0, gate.y0, riser.x1, gate.y1), "met1", "met2")
            else:
                d.via(fet.gate, "met1", "met2")
    d.mirror = False

    # long degeneration resistor outside the input sink, top head back to its strap
    def long_resistor():
        fet, strap, res_name = beside["n" if d.mirror else "p"]
        width, length = RESISTORS[res_name]
        poly, (bottom, top) = resistor(d, long_x0, res_y0, width, length)
        resistor_marks(d, [poly])
        d.rect("met1", Box(bottom.x0, rail.y0, bottom.x1, bottom.y1))
        riser = Box(sink_x - 0.75, strap.y0, sink_x - 0.25, top.y0 + 0.6)
        d.rect("met1", Box(top.x0, top.y0, riser.x1, riser.y1))
        d.rect("met1", riser)
        d.rect("met1", Box(riser.x0, strap.y0, fet.x1, strap.y1))

    both(d, long_resistor)

    # sink rails, taps and buses
    d.via(Box(outer, rail.y0, -outer, rail.y1), "met1", "met3")
    tap(d, Box(sink_x, rail.y0, -sink_x, rail.y0 + TAP))
    d.rect("nsdm", Box(sink_x + 0.3, y_sink - IMPLANT, -sink_x - 0.3, y_sink + max(units[n].finger for n in sink_fets) + IMPLANT))
    vbn = d.rect("met2", Box(sink_x, gate.y0, -sink_x, gate.y1))
    d.label("met2", "vbn", sink_x + 0.3, vbn.yc)
    shared_tap = Box(sink_x, snap(gate.y1 + 0.6), -sink_x, snap(gate.y1 + 0.6) + TAP)
    tap(d, shared_tap)

    # main row: common-source pair ABBA, follower beside it, cascode over its sink
    y_main = snap(shared_tap.y1 + 0.35 + BAR + BAR_GAP)
    cs_finger, cs_length, cs_fingers = finger("XM2p")
    cs_unit = cs_fingers // 2
    cs_b = Fet(snap(-CENTRE_GAP / 2 - fet_width(cs_length, cs_unit)), y_main, cs_finger, cs_length, cs_unit, below=True)
    cs_a = Fet(snap(cs_b.x0 - UNIT_GAP - fet_width(cs_length, cs_unit)), y_main, cs_finger, cs_length, cs_unit)
    cs_dummy = Fet(snap(cs_a.x0 - UNIT_GAP - fet_width(cs_length, DUMMY_FINGERS)), y_main, cs_finger, cs_length, DUMMY_FINGERS)
    follower_finger, follower_length, follower_fingers = finger("XM3p")
    follower_x1 = snap(x_n2 - WIRE / 2 - 0.5)
    follower = Fet(snap(follower_x1 - fet_width(follower_length, follower_fingers)), y_main, follower_finger, follower_length, follower_fingers)
    cascode_finger, cascode_length, cascode_fingers = finger("XMcp")
    cascode_width = fet_width(cascode_length, cascode_fingers)
    input_sink = units[left[-1][0]]
    cascode = Fet(snap(input_sink.box.xc - cascode_width / 2), y_main, cascode_finger, cascode_length, cascode_fingers)

    # bus bands over the diffusion and the x of each vertical
    main_height = min(cs_finger, follower_finger, cascode_finger)
    band0, band1, band2 = bands(y_main, main_height, 3)
    x_tail = snap(cs_a.box.xc)
    x_out = snap(follower.box.xc)
    x_sink = snap(cascode.box.xc - 0.7)
    x_inp = snap(cascode.box.xc + 0.7)
    main_x = cascode.x0 - 0.6
    vbc = Box(main_x, cs_a.gate.y1 + 0.4, -main_x, cs_a.gate.y1 + 1.0)
    cg_tap_y0 = snap(vbc.y1 + 0.5)
    spine_y0 = snap(cg_tap_y0 + TAP + TAP_GAP + finger("XM1p")[0] + BAR_GAP + BAR + 0.4)
    vdd_riser = Box(-spine_half - 0.4, band2.y0, -spine_half + 1.0, spine_y0 + 1.0)

    def main_half():
        cs_b.draw(d, band2)
        cs_a.draw(d, band1)
        cs_dummy.draw(d)
        follower.draw(d, band2)
        cascode.draw(d)
        tie_dummy(d, cs_dummy, shared_tap, -1)
        drop(d, cs_a.sources() + cs_b.sources() + follower.sources() + cascode.sources(), band0)
        drop(d, cs_a.drains() + cascode.drains(), band1)
        drop(d, cs_b.drains() + follower.drains(), band2)
        d.rect("met2", across(follower.x0, follower.x1, band0))
        d.rect("met2", across(cascode.x0, cascode.x1, band0))
        d.rect("met2", across(cascode.x0, cascode.x1, band1))
        d.rect("met2", across(follower.x0, follower.x1, band2))
        for fet in (cs_a, cs_b, follower):
            d.via(fet.gate, "met1", "met2")
        d.rect("met2", Box(follower.gate.x0, follower.gate.y0, x_n2 + WIRE / 2, follower.gate.y1))
        stub = Box(cascode.box.xc - 0.2, cascode.gate.y0, cascode.box.xc + 0.2, vbc.y1)
        d.rect("met1", stub)
        d.via(Box(stub.x0, vbc.y0, stub.x1, vbc.y1), "met1", "met2")

        # follower drains up to the vdd spine on met4
        d.via(across(follower.x0 + 0.5, follower.x0 + 1.9, band2), "met2", "met4")
        d.via(across(vdd_riser.x0, vdd_riser.x1, band2), "met2", "met4")
        d.rect("met4", across(follower.x0 + 0.5, vdd_riser.x1, band2))
        d.rect("met4", vdd_riser)

    both(d, main_half)
    d.rect("nsdm", Box(main_x + 0.3, y_main - IMPLANT, -main_x - 0.3, y_main + max(cs_finger, follower_finger, cascode_finger) + IMPLANT))
    d.rect("met2", across(cs_a.x0, -cs_a.x0, band0))
    d.rect("met2", across(x_n2 - WIRE / 2, -cs_a.x0, band1))
    d.rect("met2", across(cs_a.x0, -x_n2 + WIRE / 2, band2))
    d.rect("met2", Box(cs_a.x0, cs_a.gate.y0, -cs_a.x0, cs_a.gate.y1))
    n1n_track = d.rect("met2", Box(x_n1 - WIRE / 2, cs_b.gate.y0, -x_n1 + WIRE / 2, cs_b.gate.y1))
    d.rect("met2", vbc)
    d.label("met2", "vbc", vbc.x0 + 0.3, vbc.yc)

    # common-gate pair ABBA
    y_cg = snap(cg_tap_y0 + TAP + TAP_GAP)
    cg_finger, cg_length, cg_fingers = finger("XM1p")
    cg_unit = cg_fingers // 2
    cg_b = Fet(snap(-CENTRE_GAP / 2 - fet_width(cg_length, cg_unit)), y_cg, cg_finger, cg_length, cg_unit)
    cg_a = Fet(snap(cg_b.x0 - UNIT_GAP - fet_width(cg_length, cg_unit)), y_cg, cg_finger, cg_length, cg_unit)
    cg_dummy = Fet(snap(cg_a.x0 - UNIT_GAP - fet_width(cg_length, DUMMY_FINGERS)), y_cg, cg_finger, cg_length, DUMMY_FINGERS)
    cg_x = cg_dummy.x0 - 0.8
    cg_tap = Box(cg_x, cg_tap_y0, -cg_x, cg_tap_y0 + TAP)
    tap(d, cg_tap, y_cg - TAP_GAP / 2)
    implant_row(d, [Box(cg_dummy.x0, y_cg, -cg_dummy.x0, cg_dummy.y1)], cg_tap.y0)
    cg_band = bands(y_cg, cg_finger, 4)

    def cg_half():
        cg_b.draw(d, cg_band[3])
        cg_a.draw(d, cg_band[2])
        cg_dummy.draw(d)
        tie_dummy(d, cg_dummy, cg_tap, -1)
        drop(d, cg_a.sources(), cg_band[0])
        drop(d, cg_b.sources(), cg_band[1])
        drop(d, cg_a.drains(), cg_band[2])
        drop(d, cg_b.drains(), cg_band[3])
        for fet in (cg_a, cg_b):
            d.via(fet.gate, "met1", "met2")

    # source and drain buses run out to the verticals
    both(d, cg_half)
    d.rect("met2", across(x_inp - WIRE / 2, -cg_a.x0, cg_band[0]))
    d.rect("met2", across(cg_b.x0, -x_inp + WIRE / 2, cg_band[1]))
    d.rect("met2", across(x_n1 - WIRE / 2, -cg_a.x0, cg_band[2]))
    d.rect("met2", across(cg_a.x0, -x_n1 + WIRE / 2, cg_band[3]))
    vcg = d.rect("met2", Box(cg_x, cg_a.gate.y0, -cg_a.bar.x0, cg_a.gate.y1))
    d.label("met2", "vcg", vcg.x0 + 0.3, vcg.yc)

    # resistor row over two crossing tracks, one for each chain
    tracks = {"n": Box(0, snap(vcg.y1 + 0.5), 0, snap(vcg.y1 + 0.9))}
    tracks["p"] = Box(0, snap(tracks["n"].y1 + 0.3), 0, snap(tracks["n"].y1 + 0.7))
    y_res = snap(tracks["p"].y1 + 0.45)
    if spine_y0 > tracks["n"].y0:
        raise SystemExit("the follower's vdd riser ends below the spine")

    def res_half():
        heads = {}
        for role, x0 in r1_x0.items():
            _, heads[role] = resistor(d, x0, y_res, r1_width, r1_length)
        _, heads["r2"] = resistor(d, r2_x0, y_res, r2_width, r2_length)
        _, heads["rf"] = resistor(d, rf_x0, y_res, rf_width, rf_length)

        # chain a to d: vdd at the bottom of a, n1 at the bottom of d
        d.via(heads["a"][0], "met1", "met4")
        d.rect("met1", heads["a"][1].joined(heads["b"][1]))
        track = tracks["n" if d.mirror else "p"]
        for role in ("b", "c"):
            head = heads[role][0]
            stub = Box(head.xc - 0.3, track.y0, head.xc + 0.3, head.y0 + 0.5)
            d.rect("met1", stub)
            d.via(Box(stub.x0, track.y0, stub.x1, track.y1), "met1", "met2")
        ends = sorted(heads[role][0].xc for role in ("b", "c"))
        d.rect("met2", Box(ends[0] - 0.3, track.y0, ends[1] + 0.3, track.y1))
        for role in ("c", "d"):
            d.via(heads[role][1], "met1", "met2")
        d.rect("met2", heads["c"][1].joined(heads["d"][1]))
        d.via(heads["r2"][1], "met1", "met4")
        return heads

    heads = res_half()
    d.mirror = True
    res_half()
    d.mirror = False
    y_top = r1_length + 2 * HEAD
    resistor_marks(d, [Box(rf_x0, y_res, -rf_x0, y_res + y_top)])
    spine = d.rect("met4", Box(-spine_half, spine_y0, spine_half, max(head[1].y1 for head in heads.values())))

    # MIMs beside the resistors: Cf next to Rf, Cin outside it
    cf_w, cf_l = MIMS["XCfp"]
    ci_w, ci_l = MIMS["XCip"]
    cf_x1 = snap(rf_x0 - 1.0)
    ci_x1 = snap(cf_x1 - cf_w - MIM_GAP)
    mim_y0 = snap(y_res + 3.0)

    def mim_half():
        cf_top, cf_bottom = mim(d, cf_x1 - cf_w, mim_y0, cf_w, cf_l)
        ci_top, ci_bottom = mim(d, ci_x1 - ci_w, mim_y0, ci_w, ci_l)
        rf_bottom, rf_top = heads["rf"]

        # Rf top head to the Cf bottom plate
        d.via(rf_top, "met1", "met3")
        d.rect("met3", Box(cf_bottom.x1 - 0.5, rf_top.y0, rf_top.x1, rf_top.y1))
        d.label("met3", "fbn" if d.mirror else "fbp", (cf_bottom.x1 + rf_top.x0) / 2, rf_top.yc)

        # Rf bottom head to both top plates
        d.via(rf_bottom, "met1", "met4")
        d.rect("met4", Box(cf_top.x1 - 1.0, rf_bottom.y0, rf_bottom.x1, rf_bottom.y1))
        d.rect("met4", Box(cf_top.x1 - 1.0, rf_bottom.y0, cf_top.x1, cf_top.y0 + 1.0))
        d.rect("met4", Box(ci_top.x1 - 1.0, cf_top.yc - 1.0, cf_top.x0 + 1.0, cf_top.yc + 1.0))

        # Cin bottom plate out to the rail
        d.rect("met3", Box(outer, ci_bottom.y0, ci_bottom.x0 + 0.5, ci_bottom.y0 + 2.0))
        d.rect("met3", Box(outer, rail.y0, outer + POWER, ci_bottom.y0 + 2.0))

    both(d, mim_half)

    # verticals on met3
    hop = Box(0, snap(shared_tap.y0 - 0.3), 0, snap(shared_tap.y0 - 0.3 + POWER))
    tails = [units[name] for name, _, net in left if net == "tail"]
    x_tail_units = snap((min(u.x0 for u in tails) + max(u.x1 for u in tails)) / 2)

    def verticals():
        # sink buses
        side = "n" if d.mirror else "p"
        for net in ("out", "tail", "sink"):
            group = [units[name] for name, _, drain in SINKS[side] if drain.startswith(net)]
            d.rect("met2", across(min(u.x0 for u in group), max(u.x1 for u in group), sink_band))

        # tail: met3 down from the pair, met4 out to the tail units, met3 down again
        land(d, x_tail, band0, POWER)
        vertical(d, x_tail, hop.y0, band0.y1, POWER)
        d.via(Box(x_tail - POWER / 2, hop.y0, x_tail + POWER / 2, hop.y1), "met3", "met4")
        d.rect("met4", Box(x_tail_units - POWER / 2, hop.y0, x_tail + POWER / 2, hop.y1))
        d.via(Box(x_tail_units - POWER / 2, hop.y0, x_tail_units + POWER / 2, hop.y1), "met3", "met4")
        vertical(d, x_tail_units, sink_band.y0, hop.y1, POWER)
        land(d, x_tail_units, sink_band, POWER)

        # output and input sink
        vertical(d, x_out, sink_band.y0, band0.y1, POWER)
        land(d, x_out, sink_band, POWER)
        land(d, x_out, band0, POWER)
        d.label("met3", "outn" if d.mirror else "outp", x_out, (sink_band.y1 + hop.y0) / 2)
        vertical(d, x_sink, sink_band.y0, band0.y1)
        land(d, x_sink, sink_band)
        land(d, x_sink, band0)

        # input: cascode drain to the common-gate source, then up to Rf
        source_band = cg_band[1] if d.mirror else cg_band[0]
        vertical(d, x_inp, band1.y0, source_band.y1)
        land(d, x_inp, band1)
        land(d, x_inp, source_band)
        rf_bottom = heads["rf"][0]
        vertical(d, x_plate, source_band.y0, rf_bottom.y0 + 0.8)
        land(d, x_plate, source_band)
        d.label("met3", "inn" if d.mirror else "inp", x_plate, (source_band.y1 + tracks["n"].y0) / 2)

        # n2 from the pair's drain band to the bottom of R2
        drain_band = band2 if d.mirror else band1
        r2_bottom = heads["r2"][0]
        vertical(d, x_n2, drain_band.y0, r2_bottom.y0 + 0.8)
        land(d, x_n2, drain_band)
        land(d, x_n2, Box(0, follower.gate.y0, 0, follower.gate.y1))
        d.via(Box(x_n2 - WIRE / 2, r2_bottom.y0, x_n2 + WIRE / 2, r2_bottom.y0 + 0.8), "met1", "met3")

        # n1 from the pair's gate track to the bottom of strip d
        d_bottom = heads["d"][0]
        if d.mirror:
            vertical(d, x_n1, n1n_track.y0, d_bottom.y0 + 0.8)
            land(d, x_n1, n1n_track)
            land(d, x_n1, cg_band[3])
        else:
            vertical(d, x_n1, cs_a.gate.y0, d_bottom.y0 + 0.8)
            land(d, x_n1, Box(0, cs_a.gate.y0, 0, cs_a.gate.y1))
            land(d, x_n1, cg_band[2])
        d.via(Box(x_n1 - WIRE / 2, d_bottom.y0, x_n1 + WIRE / 2, d_bottom.y0 + 0.8), "met1", "met3")

    both(d, verticals)

    # supply spine: vss on met3, vdd on met4 over the resistors
    vertical(d, 0, rail.y0, cg_tap.y1, 2 * SPINE)
    for strip in (Box(-SPINE, shared_tap.y0, SPINE, shared_tap.y1), Box(-SPINE, cg_tap.y0, SPINE, cg_tap.y1)):
        d.via(strip, "met1", "met3")
    d.label("met3", "vss", 0, rail.yc)
    d.label("met4", "vdd", 0, spine.yc)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    test = "--devices" in sys.argv
    name = "tia_devices" if test else "tia_core"
    if not test:
        check_table()
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    if test:
        devices_test(d)
    else:
        core(d)
    out = ROOT / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    bbox = cell.dbbox()
    print(f"wrote {out.relative_to(ROOT)}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main()
