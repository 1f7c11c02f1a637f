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
    "boundary": (235, 4),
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
UNIT_ROWS = 4
ROW_PITCH = 5.8
SPINE = 0.8
WELL_MARGIN = 0.6
WELL_SPACE = 1.4
DUMMY_FINGERS = 2


def divider_unit(canvas, x, y, width, length, fingers):
    """A unit whose lower-left well corner is (x, y). Returns the well box and the two spines (source, drain).

    An n-tap strip under each row takes the row's sources and runs on to the source spine, which keeps every
    p-diffusion within the latch-up distance of a tap.
    """
    source_spine_left = x + WELL_MARGIN
    rows_left = source_spine_left + SPINE + 0.6
    rows = [Row(canvas, "p", width, length, fingers, rows_left, y + WELL_MARGIN + 1.0 + index * ROW_PITCH, down=1.0,
                drains_down=0.03) for index in range(UNIT_ROWS)]
    right = max(row.right for row in rows)
    drain_spine_left = right + 0.6
    bottom = y + WELL_MARGIN
    top = rows[-1].gate_bar[3]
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


def picture(gds, png, layer_properties):
    """A PNG of a drawn cell with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1200, 420)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="where the GDS files go")
    parser.add_argument("--divider", default="cells/irotrip_divider.spice")
    parser.add_argument("--png", help="a folder for a PNG of each cell")
    parser.add_argument("--layer-properties", default=None, help="the kit's .lyp file")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = {"irotrip_divider": lambda layout: draw_divider(layout, args.divider)}
    for name, draw in cells.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        if args.png:
            picture(folder / f"{name}.gds", Path(args.png) / f"{name}.png", args.layer_properties)


if __name__ == "__main__":
    main()
