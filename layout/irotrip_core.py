"""Draws the irotrip core cells, irotrip_divider and irotrip_comparator, from SKY130 layers with klayout.db."""

import argparse
import math
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# RULES (um)
CONTACT = 0.17  # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SD = 0.29  # source or drain between two gates, one licon wide
ENDCAP = 0.13
VIA = 0.15
VIA_PITCH = 0.32
VIA2 = 0.2
VIA2_PITCH = 0.4
VIA3 = 0.2
VIA3_PITCH = 0.4
WELL_ENCLOSURE = 0.18
IMPLANT_ENCLOSURE = 0.125
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """One cell and the shapes drawn in it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in {**LAYERS}.items()}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, layer, text, x, y, pin_box=None):
        number = LABELS[layer]
        self.cell.shapes(self.layout.layer(*number)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        if pin_box:
            self.cell.shapes(self.layout.layer(*PINS[layer])).insert(db.DBox(*pin_box))

    def cuts(self, layer, size, pitch, left, bottom, right, top, margin_x, margin_y):
        """An array of square cuts filling a box, each at least the margins from its edges."""
        placed = []
        columns = max(1, int(math.floor((right - left - 2 * margin_x - size) / pitch + 1e-9)) + 1)
        rows = max(1, int(math.floor((top - bottom - 2 * margin_y - size) / pitch + 1e-9)) + 1)
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        x0 = snap((left + right - width) / 2)
        y0 = snap((bottom + top - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                placed.append(self.box(layer, x, y, x + size, y + size))
        return placed

    # VIAS BETWEEN METALS
    def via1(self, x, y, columns=1, rows=1):
        """Vias between met1 and met2 centred at (x, y), with both metals' landing pads."""
        width, height = (columns - 1) * VIA_PITCH + VIA, (rows - 1) * VIA_PITCH + VIA
        left, bottom = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                self.box("via", left + column * VIA_PITCH, bottom + row * VIA_PITCH, left + column * VIA_PITCH + VIA,
                         bottom + row * VIA_PITCH + VIA)
        self.box("met1", left - 0.085, bottom - 0.085, left + width + 0.085, bottom + height + 0.085)
        self.box("met2", left - 0.085, bottom - 0.085, left + width + 0.085, bottom + height + 0.085)

    def via2(self, x, y, columns=1, rows=1):
        width, height = (columns - 1) * VIA2_PITCH + VIA2, (rows - 1) * VIA2_PITCH + VIA2
        left, bottom = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                self.box("via2", left + column * VIA2_PITCH, bottom + row * VIA2_PITCH, left + column * VIA2_PITCH + VIA2,
                         bottom + row * VIA2_PITCH + VIA2)
        self.box("met2", left - 0.085, bottom - 0.085, left + width + 0.085, bottom + height + 0.085)
        self.box("met3", left - 0.085, bottom - 0.085, left + width + 0.085, bottom + height + 0.085)


# DEVICES
class Row:
    """A row of gate fingers on one diffusion strip, with sources and drains alternating from the left.

    Every source and drain gets a licon column, a li strip and a met1 strip that reaches `down` below the
    diffusion (drains `drains_down`); the gates are joined by a poly bar above the diffusion, contacted through li to a met1 bar.
    """

    def __init__(self, canvas, kind, width, length, fingers, x, y, down=1.0, gate_bar=True, drains_down=None):
        self.canvas, self.kind = canvas, kind
        self.width, self.length, self.fingers = width, length, fingers
        self.left, self.bottom = snap(x), snap(y)
        self.pitch = SD + length
        self.right = snap(self.left + fingers * self.pitch + SD)
        self.top = snap(self.bottom + width)
        self.down = down
        self.drains_down = down if drains_down is None else drains_down
        self.terminals = []  # (x centre, "s" or "d") of each source and drain strip
        self._draw(gate_bar)

    def _draw(self, gate_bar):
        canvas = self.canvas
        canvas.box("diff", self.left, self.bottom, self.right, self.top)
        implant = "psdm" if self.kind == "p" else "nsdm"
        canvas.box(implant, self.left - IMPLANT_ENCLOSURE, self.bottom - IMPLANT_ENCLOSURE, self.right + IMPLANT_ENCLOSURE,
                   self.top + IMPLANT_ENCLOSURE)

        # Gates and the poly bar above the diffusion
        bar_bottom = self.top + 0.30
        bar_top = bar_bottom + 0.40
        self.gate_y = (bar_bottom + bar_top) / 2
        for finger in range(self.fingers):
            gate_left = self.left + SD + finger * self.pitch
            canvas.box("poly", gate_left, self.bottom - ENDCAP, gate_left + self.length, bar_top if gate_bar else self.top + ENDCAP)
        if gate_bar:
            canvas.box("poly", self.left + SD, bar_bottom, self.right - SD, bar_top)
            contacts = canvas.cuts("licon", CONTACT, LICON_PITCH, self.left + SD, bar_bottom, self.right - SD, bar_top, 0.08, 0.05)
            low = min(c[1] for c in contacts)
            high = max(c[3] for c in contacts)
            canvas.box("npc", self.left + SD - 0.1, low - 0.1, self.right - SD + 0.1, high + 0.1)
            canvas.box("li", self.left + SD, low - 0.0, self.right - SD, high + 0.0)
            canvas.cuts("mcon", CONTACT, MCON_PITCH, self.left + SD, low, self.right - SD, high, 0.08, 0.0)
            canvas.box("met1", self.left + SD, low - 0.06, self.right - SD, high + 0.06)
            self.gate_bar = (self.left + SD, low - 0.06, self.right - SD, high + 0.06)

        # Sources and drains
        for strip in range(self.fingers + 1):
            x_left = self.left + strip * self.pitch
            x_mid = x_left + SD / 2
            canvas.cuts("licon", CONTACT, LICON_PITCH, x_left, self.bottom, x_left + SD, self.top, 0.06, 0.06)
            canvas.box("li", x_left, self.bottom - 0.02, x_left + SD, self.top + 0.02)
            canvas.cuts("mcon", CONTACT, MCON_PITCH, x_left, self.bottom, x_left + SD, self.top, 0.06, 0.06)
            metal_left = x_mid - 0.16
            reach = self.down if strip % 2 == 0 else self.drains_down
            canvas.box("met1", metal_left, self.bottom - reach, metal_left + 0.32, self.top + 0.03)
            self.terminals.append((x_mid, "s" if strip % 2 == 0 else "d"))

    def strips(self, which):
        return [x for x, role in self.terminals if role == which]


def well(canvas, left, bottom, right, top):
    canvas.box("nwell", left, bottom, right, top)


def tap_strip(canvas, kind, left, bottom, right, height=0.42):
    """A tap strip (n in a well, p in the substrate) contacted to li and met1 along its length."""
    top = bottom + height
    canvas.box("tap", left, bottom, right, top)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
    canvas.cuts("licon", CONTACT, LICON_PITCH, left, bottom, right, top, 0.12, 0.06)
    canvas.box("li", left, bottom, right, top)
    canvas.cuts("mcon", CONTACT, MCON_PITCH, left, bottom, right, top, 0.12, 0.06)
    canvas.box("met1", left, bottom - 0.01, right, top + 0.01)
    return (left, bottom - 0.01, right, top + 0.01)


def mim(canvas, left, bottom, side):
    """A cap_mim_m3_1 of side x side um: bottom plate on met3, top plate through via3 to met4."""
    canvas.box("capm", left, bottom, left + side, bottom + side)
    canvas.box("met3", left - 0.14, bottom - 0.14, left + side + 0.14, bottom + side + 0.14)
    canvas.cuts("via3", VIA3, VIA3_PITCH, left, bottom, left + side, bottom + side, 0.3, 0.3)
    canvas.box("met4", left + 0.1, bottom + 0.1, left + side - 0.1, bottom + side - 0.1)
    return (left - 0.14, bottom - 0.14, left + side + 0.14, bottom + side + 0.14)


# ISLANDS, ROWS AND LANES
# A general placement for a cell of many small devices. Each island is one diffusion with its fingers' gate
# nets and its strips' source and drain nets. Islands of one kind and body share a row, which has a tap strip
# below, one met2 bus per source or drain net below the diffusion and one per gate net above it. Every bus
# runs left to its net's met3 lane, and the lanes join the rows.
BUS_PITCH = 0.7
LANE_PITCH = 0.9
GATE_METAL = 0.26
STRIP_METAL = 0.26


class Island:
    def __init__(self, kind, width, length, gates, strips, low_threshold=False):
        if len(strips) != len(gates) + 1:
            raise ValueError("an island has one more strip than gates")
        self.kind, self.width, self.length = kind, width, length
        self.low_threshold = low_threshold
        self.gates, self.strips = list(gates), list(strips)
        self.pitch = SD + length

    @property
    def span(self):
        return len(self.gates) * self.pitch + SD


def device_island(device, fingers=1):
    """An island of one schematic device, split into equal fingers with sources on both ends when even."""
    source, drain = device["s"], device["d"]
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Island(device["kind"], device["w"] / fingers, device["l"], [device["g"]] * fingers, strips, device["lvt"])


class Rows:
    def __init__(self, canvas, left):
        self.canvas = canvas
        self.left = left  # islands start here; lanes lie left of it
        self.y = 0.0
        self.connections = {}  # net: [(y, layer, x)] where a wire reaches the lanes
        self.wells = []
        self._bus_x = {}

    def add(self, kind, body, islands, gap=1.0):
        canvas = self.canvas
        strip_nets = list(dict.fromkeys(net for island in islands for net in island.strips))
        gate_nets = list(dict.fromkeys(net for island in islands for net in island.gates))
        tap_y = self.y + 0.5
        bottom = tap_y + 0.42 + 0.6 + len(strip_nets) * BUS_PITCH
        top = bottom + max(island.width for island in islands)

        # Islands
        x = self.left
        right = x
        for island in islands:
            self._island(island, x, bottom, top, strip_nets, gate_nets)
            right = x + island.span
            x = right + gap

        # Tap strip on the row's body net, as one more wire to the lanes
        tap = tap_strip(canvas, "n" if kind == "p" else "p", self.left, tap_y, right)
        self._reach(body, (tap[1] + tap[3]) / 2, "met1", self.left)
        for index, net in enumerate(strip_nets):
            y = bottom - 0.6 - index * BUS_PITCH
            xs = self._bus_x.get(("s", net), [])
            canvas.box("met2", self.left, y - 0.2, max(xs) + 0.16, y + 0.2)
            self._reach(net, y, "met2", self.left)
        gate_top = top + 0.25 + 0.33 + 0.6 + 0.2
        for index, net in enumerate(gate_nets):
            y = gate_top + 0.6 + index * BUS_PITCH
            xs = self._bus_x.get(("g", net), [])
            canvas.box("met2", self.left, y - 0.2, max(xs) + 0.16, y + 0.2)
            self._reach(net, y, "met2", self.left)
        row_top = gate_top + 0.6 + (len(gate_nets) - 1) * BUS_PITCH + 0.2
        if kind == "p":
            self.wells.append((body, self.canvas.box("nwell", self.left - 0.4, self.y, right + 0.4, row_top + 0.6)))
            self.y = row_top + 0.6 + 1.4
        else:
            self.y = row_top + 1.0
        self._bus_x = {}
        return bottom, top

    def _island(self, island, x, bottom, row_top, strip_nets, gate_nets):
        canvas = self.canvas
        top = bottom + island.width
        right = x + island.span
        canvas.box("diff", x, bottom, right, top)
        implant = "psdm" if island.kind == "p" else "nsdm"
        canvas.box(implant, x - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
        if island.low_threshold:
            canvas.box("lvtn", x - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
        pads = []
        for index, net in enumerate(island.gates):
            gate_left = x + SD + index * island.pitch
            centre = gate_left + island.length / 2
            level = 1 if island.length < 0.27 and index % 2 else 0
            pad_bottom = top + 0.25 + level * 0.6
            pad_width = max(island.length, 0.27)
            canvas.box("poly", gate_left, bottom - ENDCAP, gate_left + island.length, pad_bottom)
            canvas.box("poly", centre - pad_width / 2, pad_bottom, centre + pad_width / 2, pad_bottom + 0.33)
            canvas.box("licon", centre - CONTACT / 2, pad_bottom + 0.08, centre + CONTACT / 2, pad_bottom + 0.25)
            canvas.box("li", centre - 0.165, pad_bottom, centre + 0.165, pad_bottom + 0.33)
            canvas.box("mcon", centre - CONTACT / 2, pad_bottom + 0.08, centre + CONTACT / 2, pad_bottom + 0.25)
            pads.append((centre, pad_bottom))
            bus_y = row_top + 0.25 + 0.33 + 0.6 + 0.2 + 0.6 + gate_nets.index(net) * BUS_PITCH
            canvas.box("met1", centre - GATE_METAL / 2, pad_bottom + 0.02, centre + GATE_METAL / 2, bus_y + 0.16)
            canvas.via1(centre, bus_y)
            self._bus_x.setdefault(("g", net), []).append(centre)
        low = min(pad[1] for pad in pads) + 0.08 - 0.1
        high = max(pad[1] for pad in pads) + 0.25 + 0.1
        canvas.box("npc", x + SD - 0.1, low, right - SD + 0.1, high)
        for index, net in enumerate(island.strips):
            strip_left = x + index * island.pitch
            centre = strip_left + SD / 2
            canvas.cuts("licon", CONTACT, LICON_PITCH, strip_left, bottom, strip_left + SD, top, 0.06, 0.06)
            canvas.box("li", centre - 0.115, bottom - 0.02, centre + 0.115, top + 0.02)
            canvas.cuts("mcon", CONTACT, MCON_PITCH, strip_left, bottom, strip_left + SD, top, 0.06, 0.06)
            bus_y = bottom - 0.6 - strip_nets.index(net) * BUS_PITCH
            canvas.box("met1", centre - STRIP_METAL / 2, bus_y - 0.16, centre + STRIP_METAL / 2, top + 0.03)
            canvas.via1(centre, bus_y)
            self._bus_x.setdefault(("s", net), []).append(centre)

    def _reach(self, net, y, layer, x):
        self.connections.setdefault(net, []).append((y, layer, x))

    def lanes(self, order, ports):
        """Draws a met3 lane for every net left of the rows, with vias where each wire arrives; labels the ports."""
        canvas = self.canvas
        nets = list(dict.fromkeys(list(order) + list(self.connections)))
        positions = {net: self.left - 1.0 - index * LANE_PITCH for index, net in enumerate(nets)}
        for net, reaches in self.connections.items():
            lane = positions[net]
            ys = [y for y, _layer, _x in reaches]
            canvas.box("met3", lane - 0.2, min(ys) - 0.3, lane + 0.2, max(ys) + 0.3)
            for y, layer, x in reaches:
                if layer == "met1":
                    canvas.via1(x + 0.3, y)
                    canvas.box("met2", lane - 0.2, y - 0.2, x + 0.5, y + 0.2)
                else:
                    canvas.box("met2", lane - 0.2, y - 0.2, x + 0.2, y + 0.2)
                canvas.via2(lane, y)
            if net in ports:
                middle = (min(ys) + max(ys)) / 2
                canvas.label("met3", net, lane, middle, (lane - 0.2, middle - 0.3, lane + 0.2, middle + 0.3))
        return positions


# SCHEMATIC SIZES
def schematic_sizes(path):
    """Instance name to its w, l and nf (where given), from a cell's SPICE file."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        sizes[words[0]] = {key: float(value) for key, value in values.items() if key in ("w", "l", "nf")}
    return sizes


# DIVIDER
# Each unit is drawn as UNIT_ROWS rows of fingers in its own n-well, with its source and the well tap on a
# met1 spine at its left and its drain, joined to the gate bars, on a spine at its right. The units sit in
# one row with the same orientation, between two dummies tied to VDD.
UNIT_ROWS = 2
SPINE = 0.8
WELL_MARGIN = 0.6
WELL_SPACE = 1.4
DUMMY_FINGERS = 2


def divider_unit(canvas, x, y, width, length, fingers):
    """A unit whose lower-left well corner is (x, y). Returns the well box and the two spines (source, drain).

    An n-tap strip under each row takes the row's sources and runs on to the source spine, and one more lies
    above the top row, which keeps every p-diffusion within the latch-up distance of a tap.
    """
    source_spine_left = x + WELL_MARGIN
    rows_left = source_spine_left + SPINE + 0.6
    pitch = width + 1.9
    rows = [Row(canvas, "p", width, length, fingers, rows_left, y + WELL_MARGIN + 1.0 + index * pitch, down=1.0,
                drains_down=0.03) for index in range(UNIT_ROWS)]
    right = max(row.right for row in rows)
    drain_spine_left = right + 0.6
    bottom = y + WELL_MARGIN
    cap_tap = tap_strip(canvas, "n", rows[-1].left, rows[-1].gate_bar[3] + 0.3, rows[-1].right)
    canvas.box("met1", source_spine_left, cap_tap[1], rows[-1].left, cap_tap[3])
    top = cap_tap[3]
    source = canvas.box("met1", source_spine_left, bottom - 0.01, source_spine_left + SPINE, top + 0.01)
    drain = canvas.box("met1", drain_spine_left, bottom - 0.01, drain_spine_left + SPINE, top + 0.01)

    for row in rows:
        strip = tap_strip(canvas, "n", row.left, row.bottom - 1.0, row.right)
        canvas.box("met1", source_spine_left, strip[1], row.left, strip[3])
        for column in row.strips("d"):
            canvas.box("met1", column - 0.16, row.top, column + 0.16, row.gate_bar[3])
        canvas.box("met1", row.gate_bar[0], row.gate_bar[1], drain_spine_left, row.gate_bar[3])

    well_box = canvas.box("nwell", x, y, drain_spine_left + SPINE + WELL_MARGIN, top + WELL_MARGIN)
    return well_box, source, drain


def draw_divider(layout, schematic):
    sizes = schematic_sizes(schematic)
    unit = sizes["xunit_top"]
    for name in ("xunit_mid", "xunit_bot"):
        if sizes[name] != unit:
            raise SystemExit(f"{name} differs from xunit_top in {schematic}; the drawn units are identical")
    fingers_total = int(unit["nf"])
    if fingers_total % UNIT_ROWS:
        raise SystemExit(f"{fingers_total} fingers do not split into {UNIT_ROWS} rows")
    fingers = fingers_total // UNIT_ROWS
    finger_width = unit["w"] / fingers_total
    canvas = Canvas(layout, "irotrip_divider")

    # UNITS AND DUMMIES
    x = 0.0
    wells, spines = [], []
    dummy_left, dummy_left_source, dummy_left_drain = divider_unit(canvas, x, 0.0, finger_width, unit["l"], DUMMY_FINGERS)
    x = dummy_left[2] + WELL_SPACE
    for name in ("top", "mid", "bot"):
        box, source, drain = divider_unit(canvas, x, 0.0, finger_width, unit["l"], fingers)
        wells.append(box)
        spines.append((source, drain))
        x = box[2] + WELL_SPACE
    dummy_right, dummy_right_source, dummy_right_drain = divider_unit(canvas, x, 0.0, finger_width, unit["l"], DUMMY_FINGERS)
    top = max(box[3] for box in wells)

    # CHAIN: VDD, mid, tap, VSS on met2 straps between neighbouring spines
    (top_source, top_drain), (mid_source, mid_drain), (bot_source, bot_drain) = spines
    for drain, source in ((top_drain, mid_source), (mid_drain, bot_source)):
        for y in (drain[1] + 1.0, drain[3] - 1.0):
            canvas.box("met2", drain[0], y - 0.25, source[2], y + 0.25)
            canvas.via1((drain[0] + drain[2]) / 2, y, columns=2)
            canvas.via1((source[0] + source[2]) / 2, y, columns=2)

    # SUBSTRATE TAP AND RAILS
    # A p-tap strip below the row is VSS. VDD runs on met2 above the wells to both dummies and the top unit's source.
    left, right = dummy_left[0], dummy_right[2]
    vss = tap_strip(canvas, "p", left, -1.6, right)
    canvas.box("met1", bot_drain[0], vss[1], bot_drain[2], bot_drain[1] + 0.5)
    vdd_y = top + 1.0
    canvas.box("met2", left, vdd_y - 0.4, right, vdd_y + 0.4)
    for spine in (dummy_left_source, dummy_left_drain, top_source, dummy_right_source, dummy_right_drain):
        canvas.box("met1", spine[0], spine[3] - 0.5, spine[2], vdd_y + 0.4)
        canvas.via1((spine[0] + spine[2]) / 2, vdd_y, columns=2, rows=2)

    # BALANCING CAPACITORS
    # Bottom plates (met3) on VDD, top plates (met4) on mid and tap, as the schematic lists them.
    cap_mid, cap_tap = sizes["xcap_mid"], sizes["xcap_tap"]
    cap_y = vdd_y + 1.5
    placed = {}
    for name, size, spine in (("mid", cap_mid, mid_source), ("tap", cap_tap, bot_source)):
        cap_x = (spine[0] + spine[2]) / 2 - size["w"] / 2
        plate = mim(canvas, cap_x, cap_y, size["w"]) if size["w"] == size["l"] else None
        if plate is None:
            raise SystemExit("the balancing capacitors are drawn square")
        # Bottom plate down to the VDD rail
        canvas.via2(cap_x + 0.5, vdd_y, columns=2, rows=2)
        canvas.box("met3", cap_x - 0.14, vdd_y - 0.4, cap_x + 1.2, plate[1])
        # Top plate down to its spine: a met4 strip out of the plate, via3 to a met3 strap clear of the bottom
        # plate, then via2 and via1 onto the spine below the VDD rail.
        centre = (spine[0] + spine[2]) / 2
        landing = cap_y - 1.7
        canvas.box("met4", centre - 0.4, landing - 0.3, centre + 0.4, cap_y + 1.0)
        canvas.cuts("via3", VIA3, VIA3_PITCH, centre - 0.3, landing - 0.2, centre + 0.3, landing + 0.2, 0.0, 0.0)
        canvas.box("met3", centre - 0.4, landing - 0.3, centre + 0.4, landing + 0.3)
        stack_y = spine[3] - 0.4
        canvas.box("met3", centre - 0.4, stack_y - 0.3, centre + 0.4, landing + 0.3)
        canvas.via2(centre, stack_y, columns=2)
        canvas.via1(centre, stack_y, columns=2)
        placed[name] = (cap_x, size["w"])

    # PORTS
    canvas.label("met2", "VDD", left + 1.0, vdd_y, (left + 0.5, vdd_y - 0.4, left + 1.5, vdd_y + 0.4))
    canvas.label("met1", "VSS", left + 1.0, (vss[1] + vss[3]) / 2, (left + 0.5, vss[1], left + 1.5, vss[3]))
    middle = (bot_source[1] + bot_source[3]) / 2
    canvas.label("met1", "tap", (bot_source[0] + bot_source[2]) / 2, middle,
                 (bot_source[0], middle - 0.5, bot_source[2], middle + 0.5))
    return canvas


def schematic_devices(path):
    """The MOS devices of a cell's SPICE file: name, terminals, kind, w and l."""
    devices = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or "fet_01v8" not in words[5]:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
                        "kind": "p" if "pfet" in words[5] else "n", "lvt": words[5].endswith("_lvt"),
                        "w": float(values["w"]), "l": float(values["l"])})
    return devices


# COMPARATOR
# The input pair is one island in common-centroid ABBA order, two fingers a letter, with a dummy finger at
# each end, and the mirror load one island of D D O O O O D D with dummies. Every other device is an island
# of its own, in rows by kind and body.
COMPARATOR_PORTS = ["VDD", "VSS", "vbp", "inp", "inm", "cal_mode", "hyst_en", "hyst_force", "good"]


def total_width(devices, names):
    return sum(device["w"] for device in devices if device["name"] in names)


def draw_comparator(layout, schematic):
    devices = schematic_devices(schematic)
    by_name = {device["name"]: device for device in devices}
    canvas = Canvas(layout, "irotrip_comparator")
    rows = Rows(canvas, left=0.0)

    pair_a = [name for name in by_name if name.startswith("xpair_p")]
    pair_b = [name for name in by_name if name.startswith("xpair_m")]
    pair = by_name[pair_a[0]]
    finger = total_width(devices, pair_a) / 4
    if abs(total_width(devices, pair_b) / 4 - finger) > 1e-9:
        raise SystemExit("the pair's two sides differ in width")
    tail, drain_a, drain_b, gate_a, gate_b = pair["s"], pair["d"], by_name[pair_b[0]]["d"], pair["g"], by_name[pair_b[0]]["g"]
    pair_island = Island("p", finger, pair["l"], [tail, gate_a, gate_a, gate_b, gate_b, gate_b, gate_b, gate_a, gate_a, tail],
                         [tail, tail, drain_a, tail, drain_b, tail, drain_b, tail, drain_a, tail, tail])
    mirror_d, mirror_o = by_name["xload_dio"], by_name["xload_out"]
    mirror_finger = mirror_d["w"] / 4
    if mirror_o["w"] != mirror_d["w"] or mirror_o["l"] != mirror_d["l"]:
        raise SystemExit("the mirror's two devices differ")
    ground, dio, out = mirror_d["s"], mirror_d["d"], mirror_o["d"]
    gate = mirror_d["g"]
    mirror_island = Island("n", mirror_finger, mirror_d["l"], [ground] + [gate] * 8 + [ground],
                           [ground, ground, dio, ground, out, ground, out, ground, dio, ground, ground])
    special = set(pair_a + pair_b + ["xload_dio", "xload_out"])

    groups = {}
    for device in devices:
        if device["name"] not in special:
            groups.setdefault((device["kind"], device["b"]), []).append(device_island(device))
    groups.setdefault(("n", ground), []).insert(0, mirror_island)
    groups.setdefault(("p", tail), []).insert(0, pair_island)

    # Rows: the nMOS first, then the pMOS wells, longest groups split to keep the cell near square.
    for (kind, body), islands in sorted(groups.items(), key=lambda item: (item[0][0] == "p", item[0][1] != "VDD")):
        row, used = [], 0.0
        for island in islands:
            if row and used + island.span > 40.0:
                rows.add(kind, body, row)
                row, used = [], 0.0
            row.append(island)
            used += island.span + 1.0
        rows.add(kind, body, row)
    rows.lanes(COMPARATOR_PORTS, COMPARATOR_PORTS)
    return canvas


def picture(gds, png, layer_properties):
    """A PNG of a drawn cell with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(300, min(1000, round(900 * box.height() / box.width())))
    view.save_image(str(png), 900, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="where the GDS files go")
    parser.add_argument("--divider", default="cells/irotrip_divider.spice")
    parser.add_argument("--comparator", default="cells/irotrip_comparator.spice")
    parser.add_argument("--png", help="a folder for a PNG of each cell")
    parser.add_argument("--layer-properties", default=None, help="the kit's .lyp file")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = {"irotrip_divider": lambda layout: draw_divider(layout, args.divider),
             "irotrip_comparator": lambda layout: draw_comparator(layout, args.comparator)}
    for name, draw in cells.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        if args.png:
            picture(folder / f"{name}.gds", Path(args.png) / f"{name}.png", args.layer_properties)


if __name__ == "__main__":
    main()
