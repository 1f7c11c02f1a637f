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


# ISLANDS, ROWS AND CHANNELS
# A placement for a cell of many small devices. Each island is one diffusion with its fingers' gate nets and
# its strips' source and drain nets. An island sits in a row, which has its strips on one side and its gates
# on the other, and neighbouring rows face each other across a channel of met2 buses, so a net that joins two
# facing rows stays in the channel between them. A net that reaches more than one channel climbs on met3
# next to its own devices.
TRACK_PITCH = 0.7
BUS_WIDTH = 0.3
LANE_PITCH = 0.9
LANE_WIDTH = 0.4
RISER = 0.26
TAP_NEAR, TAP_FAR = 0.5, 0.92  # tap strip, measured from the diffusion's edge on the strip side
STRIP_SIDE = TAP_FAR + 0.18
GATE_SIDE = 0.68  # beyond the widest diffusion: bar, contact pad and well margin
SEGMENT_GAP = 2.5  # between islands of two wells in one row
BUS_GAP = 0.4


class Island:
    def __init__(self, kind, width, length, gates, strips, low_threshold=False, gap=0.5, at=None):
        if len(strips) != len(gates) + 1:
            raise ValueError("an island has one more strip than gates")
        self.kind, self.width, self.length = kind, width, length
        self.low_threshold = low_threshold
        self.gates, self.strips = list(gates), list(strips)
        self.pitch = SD + length
        self.gap = gap  # free space before the island
        self.at = at  # left edge wanted, when it lines up with a device in another row
        self.x = None

    @property
    def span(self):
        return len(self.gates) * self.pitch + SD

    def strip_x(self, index):
        return self.x + index * self.pitch + SD / 2

    def gate_left(self, index):
        return self.x + SD + index * self.pitch

    def runs(self):
        """Neighbouring fingers on one gate net, as (net, first, last): each run has one poly bar and one contact."""
        runs = []
        for index, net in enumerate(self.gates):
            if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        return [tuple(run) for run in runs]

    def contact_x(self, first, last):
        """The centre of the run's middle gate (left of centre for an even run), never over a strip between gates."""
        return self.gate_left((first + last) // 2) + self.length / 2


def device_island(device, gap=0.5, at=None):
    """An island of one schematic device as a single finger."""
    return Island(device["kind"], device["w"], device["l"], [device["g"]], [device["s"], device["d"]], device["lvt"],
                  gap=gap, at=at)


class Rows:
    """Rows listed from the top of the cell down; `gates_up` turns a row's gates toward the row above."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.rows = []

    def add(self, kind, segments, gates_up, x=0.0):
        """segments: (body, islands) in order from the left, each body in its own tap strip and, for pMOS, its own well."""
        placed = []
        cursor = None
        for body, islands in segments:
            for number, island in enumerate(islands):
                if cursor is None:
                    left = x
                elif number == 0:
                    left = cursor + SEGMENT_GAP
                else:
                    left = cursor + island.gap
                if island.at is not None:
                    if island.at < left - 1e-6:
                        raise SystemExit(f"an island wanted at x = {island.at:.3f} um cannot start before {left:.3f} um")
                    left = island.at
                island.x = snap(left)
                cursor = island.x + island.span
            placed.append((body, islands))
        row = {"kind": kind, "segments": placed, "gates_up": gates_up,
               "width": max(island.width for _body, islands in placed for island in islands)}
        self.rows.append(row)
        return row

    # GEOMETRY
    def _pins(self):
        """Every wire end in every channel: (channel, net, x, row index, starting y of the riser in row units, side)."""
        pins = []
        for number, row in enumerate(self.rows):
            strip_channel = number + 1 if row["gates_up"] else number
            gate_channel = number if row["gates_up"] else number + 1
            for body, islands in row["segments"]:
                left = islands[0].x
                pins.append((strip_channel, body, left - 0.3, number, -(TAP_NEAR + TAP_FAR) / 2 - 0.145, "tap"))
                for island in islands:
                    for index, net in enumerate(island.strips):
                        pins.append((strip_channel, net, island.strip_x(index), number, strip_reach(island.width) + 0.03,
                                     "strip"))
                    for net, first, last in island.runs():
                        pins.append((gate_channel, net, island.contact_x(first, last), number, island.width + 0.27, "gate"))
        return pins

    def draw(self, ports, order=(), lane_at=None, keep_clear=None, straight=()):
        """keep_clear: net to an x range in which no other net's lane may run.
        straight: nets of one channel whose risers all share one x, joined on met1 without a bus or via."""
        canvas = self.canvas
        lane_at = lane_at or {}
        keep_clear = keep_clear or {}
        pins = self._pins()
        for net in straight:
            found = {(channel, x) for channel, other, x, *_rest in pins if other == net}
            if len(found) != 1:
                raise SystemExit(f"{net} cannot be drawn as one straight riser")
        channels = len(self.rows) + 1

        # Lanes for nets in more than one channel, in the order given, each as near its own pins as it can be
        reach = {}
        for channel, net, x, *_rest in pins:
            reach.setdefault(net, {}).setdefault(channel, []).append(x)
        lanes = {}
        laned = [net for net in dict.fromkeys(list(order) + sorted(reach)) if net in reach and len(reach[net]) > 1]
        for net in laned:
            low, high = min(reach[net]), max(reach[net])
            # The lane goes where it lengthens the buses least
            ranges = [(min(found), max(found)) for found in reach[net].values()]
            xs = sorted(x for found in reach[net].values() for x in found)

            def extension(x):
                return sum(max(0.0, left - x, x - right) for left, right in ranges) + abs(x - xs[len(xs) // 2]) * 1e-3

            target = lane_at.get(net, min([x for pair in ranges for x in pair], key=extension))
            for step in range(4000):
                x = snap(target + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                if all(abs(x - other) >= LANE_PITCH or high < first or low > last
                       for other, first, last in lanes.values()) \
                        and all(owner == net or not left - LANE_PITCH / 2 < x < right + LANE_PITCH / 2
                                for owner, (left, right) in keep_clear.items()):
                    break
            else:
                raise SystemExit(f"no room for the lane of {net}")
            lanes[net] = (x, low, high)

        # Tracks: nets from the row above nearest it, nets of both rows in the middle, nets from below last
        tracks = {}  # (channel, net): track number from the channel's top
        spans = {}
        counts = []
        for channel in range(channels):
            nets = {}
            for found, net, x, number, _start, _kind in pins:
                if found == channel:
                    entry = nets.setdefault(net, {"xs": [], "sides": set()})
                    entry["xs"].append(x)
                    entry["sides"].add("above" if number < channel else "below")
            for net, entry in nets.items():
                xs = entry["xs"] + ([lanes[net][0]] if net in lanes else [])
                spans[(channel, net)] = (min(xs) - 0.2, max(xs) + 0.2)
            # A net from above must lie higher than a net from below wherever their risers share a column, so the
            # nets are packed in that order, each on the first track below those it must clear.
            above = {net: [x for found, other, x, number, _s, _k in pins if found == channel and other == net and number < channel]
                     for net in nets}
            below = {net: [x for found, other, x, number, _s, _k in pins if found == channel and other == net and number >= channel]
                     for net in nets}
            higher = {net: {upper for upper in nets if upper != net and any(abs(x - other) < 0.43 for x in above[upper]
                                                                            for other in below[net])} for net in nets}
            ends, placed = [], {}
            waiting = sorted(nets, key=lambda net: (len(below[net]) - len(above[net]), spans[(channel, net)][0]))
            while waiting:
                net = next((net for net in waiting if higher[net] <= set(placed)), None)
                if net is None:
                    raise SystemExit(f"the nets {sorted(waiting)} cross each other in channel {channel}")
                waiting.remove(net)
                left, right = spans[(channel, net)]
                lowest = max((placed[upper] + 1 for upper in higher[net]), default=0)
                free = [track for track in range(lowest, len(ends)) if all(end + BUS_GAP <= left or begin >= right + BUS_GAP
                                                                           for begin, end in ends[track])]
                if len(below[net]) > len(above[net]):
                    track = free[-1] if free and free[-1] == len(ends) - 1 else len(ends)
                else:
                    track = free[0] if free else len(ends)
                if track == len(ends):
                    ends.append([])
                ends[track].append((left, right))
                placed[net] = track
                tracks[(channel, net)] = track
            used = len(ends)
            counts.append(used)

        # Rows and channels from the top down
        tops, baselines = [], []
        y = 0.0
        for number in range(channels):
            height = counts[number] * TRACK_PITCH
            if 0 < number < len(self.rows):
                both_wells = self.rows[number - 1]["kind"] == "p" and self.rows[number]["kind"] == "p"
                height = max(height, 1.3 if both_wells else 0.4)
            tops.append(y)
            y -= height
            if number < len(self.rows):
                row = self.rows[number]
                above = row["width"] + GATE_SIDE if row["gates_up"] else STRIP_SIDE
                below = STRIP_SIDE if row["gates_up"] else row["width"] + GATE_SIDE
                baselines.append(y - above if row["gates_up"] else y - STRIP_SIDE)
                y -= above + below
        track_y = {key: tops[key[0]] - TRACK_PITCH / 2 - track * TRACK_PITCH for key, track in tracks.items()}

        def world(number, u):
            row = self.rows[number]
            return baselines[number] + u if row["gates_up"] else baselines[number] - u

        self._check(pins, track_y, world)

        # Devices, taps and wells
        for number, row in enumerate(self.rows):
            for body, islands in row["segments"]:
                self._segment(row, number, body, islands, world, track_y)

        # Buses, lanes and ports
        for (channel, net), (left, right) in spans.items():
            y = track_y[(channel, net)]
            if net in straight:
                x = (left + right) / 2
                canvas.box("met1", x - RISER / 2, y - 0.2, x + RISER / 2, y + 0.2)
                continue
            canvas.box("met2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)

            # One via for risers of one net closer than a via pitch, with their pads joined
            xs = sorted(x for found, other, x, *_rest in pins if found == channel and other == net)
            last = None
            for x in xs:
                if last is not None and x - last < 0.5:
                    canvas.box("met1", last - 0.16, y - 0.16, x + 0.16, y + 0.16)
                    canvas.box("met2", last - 0.16, y - 0.16, x + 0.16, y + 0.16)
                    if x - last < VIA_PITCH + 0.01:
                        continue
                canvas.via1(x, y)
                last = x

            # Pads stand out of the bus, so neighbouring pads are joined to leave no notch between them
            pads = sorted(xs + ([lanes[net][0]] if net in lanes else []))
            for left_pad, right_pad in zip(pads, pads[1:]):
                if right_pad - left_pad < 0.7:
                    canvas.box("met2", left_pad - 0.16, y - 0.185, right_pad + 0.16, y + 0.185)
        for net, (x, low, high) in lanes.items():
            ys = [track_y[(channel, net)] for channel in reach[net]]
            canvas.box("met3", x - LANE_WIDTH / 2, min(ys) - 0.2, x + LANE_WIDTH / 2, max(ys) + 0.2)
            for y in ys:
                canvas.via2(x, y)
        for net in ports:
            if net in lanes:
                x = lanes[net][0]
                ys = [track_y[(channel, net)] for channel in reach[net]]
                middle = (min(ys) + max(ys)) / 2
                canvas.label("met3", net, x, middle, (x - 0.2, middle - 0.3, x + 0.2, middle + 0.3))
            elif net in straight:
                (channel, xs), = reach[net].items()
                x, y = xs[0], track_y[(channel, net)]
                canvas.label("met1", net, x, y, (x - RISER / 2, y - 0.15, x + RISER / 2, y + 0.15))
            else:
                (channel, xs), = reach[net].items()
                left, right = spans[(channel, net)]
                y = track_y[(channel, net)]
                middle = (left + right) / 2
                canvas.label("met2", net, middle, y, (middle - 0.15, y - BUS_WIDTH / 2, middle + 0.15, y + BUS_WIDTH / 2))
        edges = []
        for number, row in enumerate(self.rows):
            up = row["width"] + GATE_SIDE if row["gates_up"] else STRIP_SIDE
            down = STRIP_SIDE if row["gates_up"] else row["width"] + GATE_SIDE
            edges.append((baselines[number] + (up if row["gates_up"] else STRIP_SIDE),
                          baselines[number] - (STRIP_SIDE if row["gates_up"] else down)))
        return {"lanes": lanes, "tracks": track_y, "spans": spans, "edges": edges}

    def _check(self, pins, track_y, world):
        """Two risers of different nets that would touch: a riser runs from its row to its track, with a via pad there."""
        by_channel = {}
        for channel, net, x, number, start, _kind in pins:
            y = track_y[(channel, net)]
            begin = world(number, start)
            by_channel.setdefault(channel, []).append((net, x, min(y, begin) - 0.16, max(y, begin) + 0.16))
        for channel, risers in by_channel.items():
            risers.sort(key=lambda riser: riser[1])
            for index, (net, x, low, high) in enumerate(risers):
                for other, other_x, other_low, other_high in risers[index + 1:]:
                    if other_x - x >= 0.43:
                        break
                    if other != net and low < other_high + 0.14 and other_low < high + 0.14:
                        raise SystemExit(f"risers of {net} and {other} meet at x = {x:.3f} um in channel {channel}")

    def _segment(self, row, number, body, islands, world, track_y):
        canvas = self.canvas
        gates_up = row["gates_up"]
        strip_channel = number + 1 if gates_up else number
        gate_channel = number if gates_up else number + 1

        def box(layer, left, u_low, right, u_high):
            return canvas.box(layer, left, world(number, u_low), right, world(number, u_high))

        def riser(x, u, channel, net, width=RISER):
            canvas.box("met1", x - width / 2, world(number, u), x + width / 2, track_y[(channel, net)])

        left, right = islands[0].x, islands[-1].x + islands[-1].span
        widest = max(island.width for island in islands)
        implant = "psdm" if row["kind"] == "p" else "nsdm"
        box(implant, left - IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, widest + IMPLANT_ENCLOSURE)

        # Tap strip on the body net, contacted to met1 once at its left end, where no strip crosses it
        tap_left = left - 0.6
        box("tap", tap_left, -TAP_FAR, right, -TAP_NEAR)
        box("nsdm" if row["kind"] == "p" else "psdm", tap_left - IMPLANT_ENCLOSURE, -TAP_FAR - IMPLANT_ENCLOSURE,
            right + IMPLANT_ENCLOSURE, -TAP_NEAR + IMPLANT_ENCLOSURE)
        u_low, u_high = sorted((world(number, -TAP_FAR), world(number, -TAP_NEAR)))
        canvas.cuts("licon", CONTACT, LICON_PITCH, tap_left, u_low, right, u_high, 0.12, 0.06)
        box("li", tap_left, -TAP_FAR, right, -TAP_NEAR)
        middle = -(TAP_NEAR + TAP_FAR) / 2
        contact = left - 0.3
        box("mcon", contact - CONTACT / 2, middle - CONTACT / 2, contact + CONTACT / 2, middle + CONTACT / 2)
        box("met1", contact - RISER / 2, middle + 0.145, contact + RISER / 2, middle - 0.145)
        riser(contact, middle + 0.145, strip_channel, body)
        if row["kind"] == "p":
            box("nwell", left - 0.9, -STRIP_SIDE, right + 0.3, widest + GATE_SIDE)

        for island in islands:
            self._island(island, box, riser, strip_channel, gate_channel)

    def _island(self, island, box, riser, strip_channel, gate_channel):
        width = island.width
        x, right = island.x, island.x + island.span
        box("diff", x, 0, right, width)
        if island.low_threshold:
            box("lvtn", x - 0.18, -0.18, right + 0.18, width + 0.18)

        # Gates: one poly bar for each run of fingers on one net, contacted once at the run's centre
        for net, first, last in island.runs():
            for index in range(first, last + 1):
                gate = island.gate_left(index)
                box("poly", gate, -ENDCAP, gate + island.length, width + 0.13)
            bar_left, bar_right = island.gate_left(first), island.gate_left(last) + island.length
            box("poly", bar_left, width + 0.13, bar_right, width + 0.28)
            centre = island.contact_x(first, last)
            box("poly", centre - 0.135, width + 0.25, centre + 0.135, width + 0.58)
            box("licon", centre - CONTACT / 2, width + 0.33, centre + CONTACT / 2, width + 0.50)
            box("npc", centre - 0.185, width + 0.23, centre + 0.185, width + 0.60)
            box("li", centre - 0.1, width + 0.25, centre + 0.1, width + 0.58)
            box("mcon", centre - CONTACT / 2, width + 0.33, centre + CONTACT / 2, width + 0.50)
            riser(centre, width + 0.27, gate_channel, net)

        # Sources and drains
        # Each strip is contacted only near its end on the strip side. The currents are nanoamperes, and metal
        # down the whole strip would couple the drains and sources to the gates beside them.
        reach = strip_reach(width)
        for index, net in enumerate(island.strips):
            strip_left = island.x + index * island.pitch
            centre = strip_left + SD / 2
            u = 0.06 if width >= 0.4 else (width - CONTACT) / 2
            box("licon", centre - CONTACT / 2, u, centre + CONTACT / 2, u + CONTACT)
            box("mcon", centre - CONTACT / 2, u, centre + CONTACT / 2, u + CONTACT)
            box("li", centre - 0.115, -0.02, centre + 0.115, reach + 0.02)
            riser(centre, reach + 0.03, strip_channel, net)


def strip_reach(width):
    """How far from its end on the strip side a strip's one contact reaches, with the li's enclosure."""
    return ((width + CONTACT) / 2 if width < 0.4 else 0.06 + CONTACT) + 0.06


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
    canvas.label("met1", "mid", (mid_source[0] + mid_source[2]) / 2, middle,
                 (mid_source[0], middle - 0.5, mid_source[2], middle + 0.5))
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
# The mirror lies alone in the bottom analog row as D O O D, with out1 on one strip at its centre and a dummy
# finger at each end whose gate, source and drain are all dio. Every device on out1 is lined up over that
# strip: the cascode in the tail row, and the clamp, the hysteresis switch and its dummy in the row between.
# The input pair is A B B A, one finger a letter, between two dummy islands on the tail, and the bias sense's
# replica sits straight above the inm contact, so inm is one met1 riser across the channel, with no bus or via.
COMPARATOR_PORTS = ["VDD", "VSS", "vbp", "inp", "inm", "cal_mode", "hyst_en", "hyst_force", "good"]


def total_width(devices, names):
    return sum(device["w"] for device in devices if device["name"] in names)


def draw_comparator(layout, schematic):
    devices = schematic_devices(schematic)
    by_name = {device["name"]: device for device in devices}
    canvas = Canvas(layout, "irotrip_comparator")
    rows = Rows(canvas)

    def single(name, gap=0.5, at=None):
        return device_island(by_name[name], gap=gap, at=at)

    # MIRROR
    mirror_d, mirror_o = by_name["xload_dio"], by_name["xload_out"]
    if mirror_o["w"] != mirror_d["w"] or mirror_o["l"] != mirror_d["l"]:
        raise SystemExit("the mirror's two devices differ")
    ground, dio, out = mirror_d["s"], mirror_d["d"], mirror_o["d"]
    mirror = Island("n", mirror_d["w"] / 2, mirror_d["l"], [dio] * 6, [dio, dio, ground, out, ground, dio, dio])
    mirror.x = 0.0
    out_x = mirror.strip_x(3)

    # INPUT PAIR
    pair_a = [name for name in by_name if name.startswith("xpair_p")]
    pair_b = [name for name in by_name if name.startswith("xpair_m")]
    pair = by_name[pair_a[0]]
    finger = total_width(devices, pair_a) / 2
    if abs(total_width(devices, pair_b) / 2 - finger) > 1e-9:
        raise SystemExit("the pair's two sides differ in width")
    tail, drain_a, drain_b = pair["s"], pair["d"], by_name[pair_b[0]]["d"]
    gate_a, gate_b = pair["g"], by_name[pair_b[0]]["g"]
    pair_island = Island("p", finger, pair["l"], [gate_a, gate_b, gate_b, gate_a], [drain_a, tail, drain_b, tail, drain_a],
                         gap=0.3)

    def pair_dummy(gap):
        return Island("p", finger, pair["l"], [tail], [tail, tail], gap=gap)

    # TAIL ROW, with the p-side cascode's drain over out1's strip in the mirror
    cascode = single("xcasc_p", gap=0.3)
    tail_islands = [single("xshunt_m"), single("xcasc_m"), pair_dummy(0.5), pair_island, pair_dummy(0.3), cascode,
                    single("xshunt_p")]
    start = out_x - (cascode.pitch + SD / 2)
    for island in reversed(tail_islands[:5]):
        start -= island.span + tail_islands[tail_islands.index(island) + 1].gap
    tail_islands[0].at = snap(start)
    stage_sources = [single(name) for name in ("xstage_inv_p", "xlatch_sw", "xout_bsw", "xout_p", "xout_boost",
                                               "xlatch_bsw", "xlatch_src", "xlatch_boost")]
    pair_x = start + sum(island.span + island.gap for island in tail_islands[:3]) + pair_island.gap - tail_islands[0].gap
    inm_x = pair_x + SD + pair_island.pitch + pair_island.length / 2
    replica = by_name["xsense_rep"]

    # ROWS, TOP DOWN
    rows.add("p", [("VDD", [single(name) for name in ("xtail_a", "xtail_b", "xtail_c", "xboost_0")]),
                   (replica["b"], [single("xsense_rep", at=snap(inm_x - SD - replica["l"] / 2))]),
                   ("VDD", [single(name) for name in ("xsense_src", "xsense_bias", "xboost_1", "xboost_2", "xboost_3",
                                                      "xboost_4", "xboost_5", "xboost_6", "xboost_7", "xboost_sw")])],
             gates_up=False)
    rows.add("p", [(tail, tail_islands), ("VDD", stage_sources)], gates_up=True)
    switch = single("xhyst_sw", at=snap(out_x - 2.0))
    rows.add("n", [(ground, [single(name) for name in ("xload_dio_h", "xload_out_h")] + [switch]
                    + [single(name) for name in ("xhyst_dummy", "xclamp", "xout_n", "xdead_pull", "xstage_inv_n")])],
             gates_up=False, x=out_x - 2.0 - 2 * (by_name["xload_out_h"]["l"] + 2 * SD + 0.5))
    mirror.at = 0.0
    rows.add("n", [(ground, [mirror])], gates_up=False)
    # LOGIC, below the mirror and under the devices that it drives
    logic = out_x - 10.0
    rows.add("n", [(ground, [single(name) for name in ("xsense_dio_a", "xsense_dio_b", "xsense_sink", "xsense_leak",
                                                       "xaoi_na", "xaoi_nb", "xaoi_nc", "xhyst_inv_n", "xhyst_late_n",
                                                       "xdead_n", "xgood_n", "xen_inv_n", "xsel_na", "xsel_nb",
                                                       "xsel_nc")])],
             gates_up=True, x=logic - 12.0)
    rows.add("p", [("VDD", [single(name) for name in ("xaoi_pa", "xaoi_pb", "xaoi_pc", "xhyst_inv_p", "xhyst_late_p",
                                                      "xdead_p", "xgood_p", "xen_inv_p", "xsel_pa", "xsel_pb",
                                                      "xsel_pc")])],
             gates_up=False, x=logic)

    placed = [island for row in rows.rows for _body, islands in row["segments"] for island in islands]
    drawn = {"xload_dio", "xload_out", *pair_a, *pair_b}
    names = [name for name in by_name if name not in drawn]
    if len(placed) - 4 != len(names):
        raise SystemExit(f"{len(names)} devices besides the pair and the mirror, {len(placed) - 4} islands drawn")
    inm_span = (pair_x + SD + pair_island.pitch - 2.5, pair_x + SD + 2 * pair_island.pitch + pair_island.length + 2.5)
    # The local bias climbs beside the tail lane. At its shortest, over the pair's outer p finger, its lane put
    # 0.24 fF on inm.
    local_bias = by_name["xsense_bias"]["d"]
    drawn_rows = rows.draw(COMPARATOR_PORTS, order=[out, "stage", gate_b, drain_b, dio, tail],
                           lane_at={out: out_x, local_bias: snap(pair_x - 3.0)},
                           keep_clear={gate_b: inm_span, out: (out_x - 2.5, out_x + 3.5)}, straight=[gate_b])

    # The tail well reaches up under the channel above it, so the inputs' wiring there couples to the tail,
    # which follows them, and not to the substrate.
    (_top, replica_bottom), (tail_top, _bottom) = drawn_rows["edges"][:2]
    left, right = tail_islands[0].x - 0.9, tail_islands[-1].x + tail_islands[-1].span + 0.3
    canvas.box("nwell", left, tail_top - 0.1, right, replica_bottom - 1.3)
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
