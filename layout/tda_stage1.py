#!/usr/bin/env python3
# Stage 1 layout

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "tda_stage1.gds"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# Design rules used below (um)
CONTACT = 0.17
CONTACT_PITCH = 0.34
CONTACT_GATE = 0.055
DIFF_END = 0.06
POLY_END = 0.13
IMPLANT = 0.125
WELL = 0.18
VT_GATE = 0.18
LI_END = 0.085
SD_INNER = CONTACT + 2 * CONTACT_GATE
SD_END = CONTACT + CONTACT_GATE + DIFF_END
# a shared stack node wide enough for a gate contact beside its neighbour's finger
STACK = SD_INNER


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Cuts: (cut layer, cut side, ((pad layer, width, height), ...)), drawn centred on one point.
# Layout.up's pads are long across met1 and met2 lanes.
UP_CUTS = {
    "met2": ("via", 0.15, (("met1", 0.32, 0.26), ("met2", 0.32, 0.26))),
    "met3": ("via2", 0.2, (("met2", 0.28, 0.37), ("met3", 0.5, 0.5))),
    "met4": ("via3", 0.2, (("met3", 0.5, 0.5), ("met4", 0.5, 0.5))),
}
# The header's own cuts, with pads set by its rails
HEADER_CUTS = {
    "mcon": ("mcon", CONTACT, (("li", CONTACT, CONTACT), ("met1", 0.29, 0.29))),
    "via1": ("via", 0.15, (("met1", 0.26, 0.32), ("met2", 0.26, 0.32))),
    "via2": ("via2", 0.2, (("met2", 0.37, 0.37), ("met3", 0.5, 0.5))),
    "via3": ("via3", 0.2, (("met3", 0.5, 0.5), ("met4", 0.5, 0.5))),
}


def draw_cut(target, x, y, cut):
    """One cut and its pads, centred on (x, y), into anything with centred()."""
    layer, side, pads = cut
    target.centred(layer, x, y, side, side)
    for pad, width, height in pads:
        target.centred(pad, x, y, width, height)


class Layout:
    """A cell with rectangle, via and label helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, x, y, text):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # vertical and horizontal wires of a width about a centre line
    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def hwire(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    # contact stacks between li and a metal
    def via(self, x, y, top):
        """Stack from li up to top (met1 to met4) at (x, y), each level with its pads."""
        levels = ["met1", "met2", "met3", "met4"]
        self.centred("mcon", x, y, CONTACT, CONTACT)
        self.centred("li", x, y, CONTACT, 0.34)
        self.centred("met1", x, y, 0.26, 0.32)
        for upper in levels[1:levels.index(top) + 1]:
            self.up(x, y, upper)

    def up(self, x, y, upper):
        """One via from the metal below upper, with both pads."""
        if upper not in UP_CUTS:
            raise ValueError(f"no via up to {upper}")
        draw_cut(self, x, y, UP_CUTS[upper])

    def metal_via(self, x, y, lower, upper):
        levels = ["met1", "met2", "met3", "met4"]
        for level in levels[levels.index(lower) + 1:levels.index(upper) + 1]:
            self.up(x, y, level)


def contacts_along(y0, y1):
    """Centres of a column of contacts that fits between y0 and y1 with end enclosure."""
    span = y1 - y0 - 2 * 0.06 - CONTACT
    count = max(1, int(span / CONTACT_PITCH + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * CONTACT_PITCH / 2
    return [first + index * CONTACT_PITCH for index in range(count)]


class Mos:
    """A MOSFET of nf fingers, poly vertical, diffusion from (x, y) up by w.

    columns lists, for each source/drain column from the left, whether it is contacted.
    Uncontacted columns are shared stack nodes. lengths gives each finger's channel length.
    """

    def __init__(self, lay, x, y, w, lengths, kind, columns=None, vt=None):
        self.lay, self.x, self.y, self.w, self.kind = lay, x, y, w, kind
        fingers = len(lengths)
        columns = columns or [True] * (fingers + 1)
        self.sd, self.gate = [], []
        cursor = x
        for index, contacted in enumerate(columns):
            end = index in (0, fingers)
            if contacted:
                width = SD_END if end else SD_INNER
            else:
                width = 0.25 if end else STACK
            if not contacted:
                centre = None
            elif index == 0:
                centre = cursor + DIFF_END + CONTACT / 2
            elif index == fingers:
                centre = cursor + CONTACT_GATE + CONTACT / 2
            else:
                centre = cursor + width / 2
            self.sd.append(centre)
            cursor += width
            if index < fingers:
                self.gate.append(cursor + lengths[index] / 2)
                cursor += lengths[index]
        self.x1 = cursor
        self.lengths = lengths
        implant = "psdm" if kind == "p" else "nsdm"
        lay.box("diff", x, y, self.x1, y + w)
        lay.box(implant, x - IMPLANT, y - IMPLANT, self.x1 + IMPLANT, y + w + IMPLANT)
        for centre, length in zip(self.gate, lengths):
            lay.box("poly", centre - length / 2, y - POLY_END, centre + length / 2, y + w + POLY_END)
        for centre in self.sd:
            if centre is None:
                continue
            rows = contacts_along(y, y + w)
            for row in rows:
                lay.centred("licon", centre, row, CONTACT, CONTACT)
            lay.box("li", centre - CONTACT / 2, rows[0] - CONTACT / 2 - LI_END,
                    centre + CONTACT / 2, rows[-1] + CONTACT / 2 + LI_END)
        marks = vt if isinstance(vt, list) else [vt] * fingers
        for centre, length, mark in zip(self.gate, lengths, marks):
            if mark:
                lay.box(mark, centre - length / 2 - VT_GATE, y - VT_GATE,
                        centre + length / 2 + VT_GATE, y + w + VT_GATE)

    @property
    def top(self):
        return self.y + self.w

    def sd_mcon(self, index, y=None):
        """An mcon and met1 pad on source/drain column index, at y or at its middle."""
        x = self.sd[index]
        y = self.y + self.w / 2 if y is None else y
        self.lay.centred("mcon", x, y, CONTACT, CONTACT)
        self.lay.centred("met1", x, y, 0.29, 0.29)
        return x, y


def poly_contact(lay, x, y):
    """A poly pad with its licon, npc, li pad and mcon to a met1 pad at (x, y)."""
    lay.centred("poly", x, y, 0.27, 0.33)
    lay.centred("licon", x, y, CONTACT, CONTACT)
    lay.centred("npc", x, y, 0.37, 0.37)
    lay.centred("li", x, y, CONTACT, 0.33)


def gate_up(lay, mos, finger, y, width=None):
    """Extend a finger's poly from the diffusion up (y > top) or down (y < bottom) to a contact at y."""
    x = mos.gate[finger]
    length = mos.lengths[finger]
    if y > mos.top:
        lay.box("poly", x - length / 2, mos.top, x + length / 2, y)
    else:
        lay.box("poly", x - length / 2, y, x + length / 2, mos.y)
    poly_contact(lay, x, y)
    return x, y


def tap(lay, x0, y0, x1, kind):
    """A tap strip 0.41 um tall from (x0, y0) to x1; kind 'p' (substrate) or 'n' (well)."""
    height = 0.41
    lay.box("tap", x0, y0, x1, y0 + height)
    implant = "psdm" if kind == "p" else "nsdm"
    lay.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + height + IMPLANT)
    count = int((x1 - x0 - 0.24 - CONTACT) / CONTACT_PITCH + 1e-6) + 1
    first = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
    for index in range(count):
        lay.centred("licon", first + index * CONTACT_PITCH, y0 + height / 2, CONTACT, CONTACT)
    lay.box("li", x0, y0 + height / 2 - CONTACT / 2, x1, y0 + height / 2 + CONTACT / 2)


def mim(lay, x, y, side):
    """A cap_mim_m3_1 of side um with its lower left corner at (x, y): met3 bottom plate, met4 top plate."""
    lay.box("capm", x, y, x + side, y + side)
    lay.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    lay.centred("via3", x + side / 2, y + side / 2, 0.2, 0.2)
    lay.box("met4", x, y, x + side, y + side)


# Rows of devices with their tracks

TRACK = 0.40
GATE_TRACK = 0.50
TRACK_WIDTH = 0.26
LANE = 0.46
LANE_WIDTH = 0.14
RAILS = ("VSS", "VDD")
ZONES = ("nsd", "ngate", "pgate", "psd")


class Device:
    """A MOSFET strip of a row: kind 'n' or 'p', left edge x, width w, finger lengths,
    the net of each source/drain column (None where a stack node is shared, uncontacted)
    and of each finger's gate."""

    def __init__(self, kind, x, w, lengths, columns, gates, vt=None):
        self.kind, self.x, self.w, self.lengths = kind, x, w, lengths
        self.columns, self.gates, self.vt = columns, gates, vt
        self.sd, self.fingers, cursor = [], [], x
        last = len(lengths)
        for index, net in enumerate(columns):
            width = (SD_END if index in (0, last) else SD_INNER) if net else STACK
            if not net:
                self.sd.append(None)
            elif index == 0:
                self.sd.append(cursor + DIFF_END + CONTACT / 2)
            elif index == last:
                self.sd.append(cursor + CONTACT_GATE + CONTACT / 2)
            else:
                self.sd.append(cursor + width / 2)
            cursor += width
            if index < last:
                self.fingers.append(cursor + lengths[index] / 2)
                cursor += lengths[index]
        self.x1 = cursor


class Row:
    """N devices above a VSS tap, P devices below a VDD tap, and between them four zones of
    met1 tracks: N source/drain, N gates, P gates, P source/drain. An N finger and a P finger
    with the same gate net, length and centre share one poly line and one contact."""

    def __init__(self, devices):
        self.devices = devices
        self.joined = set()
        n_fingers = {(round(x, 3), net, length): d for d in devices if d.kind == "n"
                     for x, net, length in zip(d.fingers, d.gates, d.lengths)}
        for device in devices:
            if device.kind == "p":
                for x, net, length in zip(device.fingers, device.gates, device.lengths):
                    if (round(x, 3), net, length) in n_fingers:
                        self.joined.add(round(x, 3))

    def pins(self):
        """(zone, net, x) of every pin that lands on a track."""
        found = []
        for device in self.devices:
            sd, gate = ("nsd", "ngate") if device.kind == "n" else ("psd", "pgate")
            for net, x in zip(device.columns, device.sd):
                if net and net not in RAILS:
                    found.append((sd, net, x))
            for net, x in zip(device.gates, device.fingers):
                if device.kind == "p" and round(x, 3) in self.joined:
                    continue
                found.append((gate, net, x))
        return found

    def pack(self, lanes):
        """Share tracks between nets whose spans do not meet; returns {zone: [[net, ...], ...]}."""
        spans = {}
        for zone, net, x in self.pins():
            spans.setdefault((zone, net), []).append(x)
        self.spans = {}
        packed = {zone: [] for zone in ZONES}
        for (zone, net), xs in sorted(spans.items(), key=lambda item: min(item[1])):
            xs = xs + ([lanes[net]] if net in lanes else [])
            low, high = min(xs) - 0.16, max(xs) + 0.16
            self.spans[(zone, net)] = (low, high)
            gap = 0.3 if "gate" in zone else 0.2
            for track in packed[zone]:
                if track[-1][1] + gap <= low:
                    track.append((net, high))
                    break
            else:
                packed[zone].append([(net, high)])
        return {zone: [[net for net, high in track] for track in tracks] for zone, tracks in packed.items()}

    def place(self, y0, lanes):
        """Fix every y of the row from its base y0; returns the row's top."""
        self.y0 = y0
        packed = self.pack(lanes)
        n_height = max(d.w for d in self.devices if d.kind == "n")
        p_height = max(d.w for d in self.devices if d.kind == "p")
        self.yn = y0 + 0.68
        self.ntop = self.yn + n_height
        self.track = {}
        cursor = self.ntop + 0.30
        steps = {"nsd": (0.30, TRACK, 0.45), "ngate": (0.0, GATE_TRACK, 0.6),
                 "pgate": (0.0, GATE_TRACK, 0.45), "psd": (0.0, TRACK, 0.30)}
        cursor = self.ntop
        self.gate_band = []
        for zone in ZONES:
            first, pitch, after = steps[zone]
            cursor += first
            for index, nets in enumerate(packed[zone]):
                y = cursor + index * pitch
                for net in nets:
                    self.track[(zone, net)] = y
            if packed[zone]:
                cursor += (len(packed[zone]) - 1) * pitch
            if "gate" in zone:
                self.gate_band.append(cursor)
            cursor += after
        self.yp = cursor
        self.ptop = self.yp + p_height
        self.ntap = self.ptop + 0.27
        self.top = self.ntap + 0.41
        return self.top

    def draw(self, lay, width, lanes, labelled):
        """Draw taps, rails, implants, wells, devices, stubs, gate contacts and tracks."""
        y0 = self.y0
        tap(lay, 0, y0, width, "p")
        tap(lay, 0, self.ntap, width, "n")
        for y in (y0 + 0.205, self.ntap + 0.205):
            lay.hwire("met1", y, 0, width, 0.41)
            for index in range(int((width - 0.4) / 0.4) + 1):
                lay.centred("mcon", 0.2 + 0.17 / 2 + index * 0.4, y, CONTACT, CONTACT)
        lay.box("nsdm", 0, self.yn - IMPLANT, width, self.ntop + IMPLANT)
        lay.box("psdm", 0, self.yp - IMPLANT, width, self.ptop + IMPLANT)
        lay.box("nwell", -0.2, self.yp - 0.5, width + 0.2, self.top + 0.18)
        gate_ys = [y for (zone, net), y in self.track.items() if "gate" in zone]
        lay.box("npc", 0, min(gate_ys) - 0.185, width, max(gate_ys) + 0.185)
        for device in self.devices:
            y = self.yn if device.kind == "n" else self.yp
            columns = [bool(net) for net in device.columns]
            mos = Mos(lay, device.x, y, device.w, device.lengths, device.kind, columns=columns, vt=device.vt)
            sd, gate = ("nsd", "ngate") if device.kind == "n" else ("psd", "pgate")
            for net, x in zip(device.columns, mos.sd):
                if not net:
                    continue
                if device.kind == "n" and net == "VSS":
                    lay.box("li", x - CONTACT / 2, y0 + 0.2, x + CONTACT / 2, mos.y + 0.3)
                elif device.kind == "p" and net == "VDD":
                    lay.box("li", x - CONTACT / 2, mos.top - 0.3, x + CONTACT / 2, self.ntap + 0.2)
                else:
                    track = self.track[(sd, net)]
                    if device.kind == "n":
                        lay.box("li", x - CONTACT / 2, mos.top - 0.3, x + CONTACT / 2, track + LI_END)
                    else:
                        lay.box("li", x - CONTACT / 2, track - LI_END, x + CONTACT / 2, mos.y + 0.3)
                    lay.centred("mcon", x, track, CONTACT, CONTACT)
            for net, x, length in zip(device.gates, mos.gate, device.lengths):
                if round(x, 3) in self.joined:
                    if device.kind == "p":
                        continue
                    lay.box("poly", x - length / 2, mos.top, x + length / 2, self.yp)
                track = self.track[(gate, net)]
                if device.kind == "n":
                    lay.box("poly", x - length / 2, mos.top, x + length / 2, track)
                else:
                    lay.box("poly", x - length / 2, track, x + length / 2, mos.y)
                poly_contact(lay, x, track)
                lay.centred("mcon", x, track, CONTACT, CONTACT)
                lay.centred("met1", x, track, 0.29, TRACK_WIDTH)

        # same-net gate pads on one track close enough to need a poly bar
        gate_pins = {}
        for zone, net, x in self.pins():
            if zone in ("ngate", "pgate"):
                gate_pins.setdefault((zone, net), []).append(x)
        for key, xs in gate_pins.items():
            xs = sorted(xs)
            fingers = [x for zone, net, x in self.pins() if zone == key[0]]
            joined = [x for x in self.joined]
            for left, right in zip(xs, xs[1:]):
                between = [x for x in fingers + joined if left + 0.01 < x < right - 0.01]
                if right - left < 0.7 and not between:
                    lay.hwire("poly", self.track[key], left, right, 0.33)
        for key, (low, high) in self.spans.items():
            lay.hwire("met1", self.track[key], low, high, TRACK_WIDTH)
            if key[1] not in labelled:
                labelled[key[1]] = (low + 0.16, self.track[key])


class Column:
    """Rows stacked from y = 0 with bus channels between them, joined by met2 lanes."""

    def __init__(self, name, width, rows, channels):
        self.lay = Layout(name)
        self.width = width
        self.rows = rows
        self.channels = channels
        self.reach = {}
        self.mims = []
        self.anchor = {}
        self.apart = {"QB": ("Q",), "Q": ("QB",)}

    def level_of_line(self, line):
        for index, lines in self.channels.items():
            if line in lines:
                return 2 * index + 1
        raise KeyError(line)

    def extend(self, net, line):
        """Make the lane of net reach a bus line of a channel."""
        self.reach.setdefault(net, []).append(("line", line))

    def add_mim(self, net, x, side, row_index):
        """A MIM of side um at x over the top of a row; its top plate joins net's lane over
        the row's N devices, and its bottom plate drops to the row's VSS rail on its own lane."""
        ground = f"VSS_{len(self.mims) + 1}"
        self.mims.append((net, x, side, row_index, ground))
        self.reach.setdefault(net, []).append(("row", row_index))
        self.reach.setdefault(ground, []).append(("row", row_index))
        return ground

    def assign_lanes(self, fixed=None):
        """Give every net that spans zones, rows or a bus a lane slot, nearest its pins;
        lanes share a slot only where their levels (rows and channels) do not meet."""
        slots = []
        x = 0.5
        while x <= self.width - 0.5:
            slots.append(round(x, 3))
            x += LANE
        levels, xs = {}, {}
        for index, row in enumerate(self.rows):
            for zone, net, x in row.pins():
                levels.setdefault(net, set()).add((2 * index, zone))
                xs.setdefault(net, []).append(x)
        for net, reaches in self.reach.items():
            for kind, where in reaches:
                level = self.level_of_line(where) if kind == "line" else 2 * where
                levels.setdefault(net, set()).add((level, kind))
        used = {slot: [] for slot in slots}
        self.lanes = {}
        # fixed lanes first, then the nets that reach the most levels
        order = sorted(levels, key=lambda net: (net not in (fixed or {}), -len({lv for lv, _ in levels[net]}), net))
        for net in order:
            if len(levels[net]) < 2 and net not in self.reach:
                continue
            low, high = min(lv for lv, _ in levels[net]), max(lv for lv, _ in levels[net])
            centre = sum(xs[net]) / len(xs[net]) if net in xs else self.anchor.get(net, self.width / 2)
            wanted = (fixed or {}).get(net)
            choices = [wanted] if wanted is not None else sorted(slots, key=lambda slot: abs(slot - centre))
            for slot in choices:
                apart = [self.lanes[other] for other in self.apart.get(net, ()) if other in self.lanes]
                if all(high < a or low > b for a, b in used[slot]) and all(abs(slot - x) > 1.0 for x in apart):
                    break
            else:
                raise RuntimeError(f"{self.lay.cell.name}: no lane free for {net}")
            used[slot].append((low, high))
            self.lanes[net] = slot
        return self.lanes

    def place(self):
        """Stack the rows and channels now that the lanes are known."""
        self.lines = {}
        y = 0.0
        for index, row in enumerate(self.rows):
            y = row.place(y, self.lanes) + 0.45
            for line in self.channels.get(index, []):
                y += 0.4
                self.lines[line] = y
                y += 0.4
            if index in self.channels:
                y += 0.45
        self.top = y - 0.45

    def draw(self):
        lay = self.lay
        labelled = self.net_points = {}
        for row in self.rows:
            row.draw(lay, self.width, self.lanes, labelled)

        # shield lines, tied to the walls
        for line, y in self.lines.items():
            if line[0] == "VSS":
                lay.hwire("met3", y, -0.25, self.width + 0.25, BUS_WIDTH)
                for x in (0, self.width):
                    lay.up(x, y, "met3")

        # ground walls on both edges, so every column sees the same neighbours
        for x in (0, self.width):
            lay.vwire("met2", x, 0, self.top, LANE_WIDTH)
            for index, row in enumerate(self.rows):
                rail = row.y0 + 0.205
                lay.up(x, rail, "met2")
                lay.vwire("met1", x, rail, row.ntap + 0.205 - 0.345, LANE_WIDTH)
                if index + 1 < len(self.rows):
                    lay.vwire("met1", x, row.ntap + 0.205 + 0.345, self.rows[index + 1].y0 + 0.205, LANE_WIDTH)

        # MIMs at the top of their rows
        ends = {}
        for net, x, side, index, ground in self.mims:
            row = self.rows[index]
            y = row.top - 0.9 - side
            link = row.yn + 0.4
            mim(lay, x, y, side)
            slot = self.lanes[net]
            lay.up(slot, link, "met3")
            lay.up(slot, link, "met4")
            centre = x + side / 2
            lay.vwire("met4", centre, link, y + side / 2, 0.5)
            lay.hwire("met4", link, min(centre, slot) - 0.25, max(centre, slot) + 0.25, 0.5)
            ground_slot = self.lanes[ground]
            lay.metal_via(ground_slot, row.y0 + 0.205, "met1", "met2")
            lay.up(ground_slot, y + side / 2, "met3")
            lay.hwire("met3", y + side / 2, ground_slot - 0.25, x, 0.5)
            ends.setdefault(net, []).append(link)
            ends.setdefault(ground, []).extend([row.y0 + 0.205, y + side / 2])

        # lanes from their lowest to their highest connection
        for net, slot in self.lanes.items():
            ys = list(ends.get(net, []))
            for row in self.rows:
                for (zone, name), y in row.track.items():
                    if name == net:
                        ys.append(y)
                        lay.up(slot, y, "met2")
            for kind, where in self.reach.get(net, []):
                if kind == "line":
                    ys.append(self.lines[where])
            lay.vwire("met2", slot, min(ys) - 0.16, max(ys) + 0.16, LANE_WIDTH)
        return lay.cell


# Half circuit of stage 1 (ip/tda_half.sp), one column

COLUMN_WIDTH = 7.2


def half_rows():
    n, p = "n", "p"
    clamp_short = Row([
        Device(n, 0.4, 4, [0.15] * 4, ["c", "cn", "VSS", "cn", "c"], ["IN", "CLAMP", "CLAMP", "IN"]),
        Device(n, 2.75, 4, [0.15], ["VSS", "n1s"], ["c"]),
        Device(n, 3.8, 4, [0.6], ["fall_s", "VSS"], ["n1s"], "lvtn"),
        Device(n, 5.68, 4, [0.15], ["VSS", "short"], ["fall_s"]),
        Device(p, 0.4, 4, [0.15] * 4, ["VDD", "c", "VDD", "c", "VDD"], ["IN", "CLAMP", "CLAMP", "IN"]),
        Device(p, 2.75, 4, [0.15, 0.15], ["n1s", "VDD", "n1s"], ["c", "c"]),
        Device(p, 4.2, 0.84, [0.15, 0.15], ["VDD", "fall_s", "VDD"], ["n1s", "IN"]),
        Device(p, 5.68, 4, [0.15, 0.15], ["short", "VDD", "short"], ["fall_s", "fall_s"]),
    ])
    long = Row([
        Device(n, 0.4, 4, [0.15], ["VSS", "n1l"], ["c"]),
        Device(n, 1.45, 4, [0.6], ["fall_l", "VSS"], ["n1l"], "lvtn"),
        Device(n, 2.95, 4, [0.6, 0.6], ["VSS", "VSS", "VSS"], ["fall_l", "fall_l"]),
        Device(n, 5.3, 4, [0.15], ["VSS", "LONG"], ["fall_l"]),
        Device(p, 0.4, 4, [0.15, 0.15], ["n1l", "VDD", "n1l"], ["c", "c"]),
        Device(p, 1.85, 0.84, [0.15], ["VDD", "fall_l"], ["n1l"]),
        Device(p, 2.9, 2, [0.15], ["fall_l", "VDD"], ["IN"]),
        Device(p, 5.3, 4, [0.15, 0.15], ["LONG", "VDD", "LONG"], ["fall_l", "fall_l"]),
    ])
    gates = Row([
        Device(n, 0.4, 2, [0.15], ["VSS", "early"], ["c"]),
        Device(n, 1.45, 4, [0.15, 0.15, 0.15], ["nset", None, "VSS", "set"], ["short", "early", "nset"]),
        Device(n, 3.8, 4, [0.15, 0.15, 0.15], ["nreset", None, "VSS", "reset"], ["LONG_OTHER", "early", "nreset"]),
        Device(p, 0.4, 4, [0.15], ["VDD", "early"], ["c"]),
        Device(p, 1.45, 4, [0.15] * 4, ["VDD", "nset", "VDD", "set", "VDD"], ["short", "early", "nset", "nset"]),
        Device(p, 3.8, 4, [0.15] * 4, ["VDD", "nreset", "VDD", "reset", "VDD"],
               ["LONG_OTHER", "early", "nreset", "nreset"]),
    ])
    latch = Row([
        Device(n, 0.4, 6, [0.45], ["Q", "qs"], ["set"]),
        Device(n, 1.75, 4, [1.2, 1.2], ["qs", "VSS", "qr"], ["QB", "Q"], "lvtn"),
        Device(n, 5.33, 6, [0.45], ["qr", "QB"], ["reset"]),
        Device(p, 0.4, 3, [0.15, 0.15], ["VDD", "Q", "VDD"], ["set", "set"]),
        Device(p, 1.85, 4, [0.3] * 4, ["Q", "VDD", "QB", "VDD", "Q"], ["QB", "Q", "Q", "QB"]),
        Device(p, 4.79, 3, [0.15, 0.15], ["VDD", "QB", "VDD"], ["reset", "reset"]),
    ])
    filter_row = Row([
        Device(n, 0.4, 1, [0.3] * 4, ["VSS", None, "x", None, "VSS"], ["QB", "Q", "QB", "Q"]),
        Device(n, 3.6, 3, [0.3], ["VSS", "done"], ["x"]),
        Device(n, 4.8, 3, [0.15, 0.15], ["OUT", "VSS", "OUT"], ["done", "done"]),
        Device(p, 0.4, 4.8, [1.0, 1.0], ["Q", "x", "QB"], ["QB", "Q"], "lvtn"),
        Device(p, 3.6, 6, [0.3], ["done", "VDD"], ["x"]),
        Device(p, 4.8, 6, [0.15, 0.15], ["OUT", "VDD", "OUT"], ["done", "done"]),
    ])
    return [clamp_short, long, gates, latch, filter_row]


# Bus channels above rows (by row index); each pair's lines lie side by side, so that
# each line has the other on one side and open space on the other
CHANNELS = {
    0: [("IN", 0), ("CLAMP", 0), ("IN", 1)],
    1: [("VSS", 0), ("LONG", 0), ("LONG", 1), ("VSS", 1)],
    3: [("VSS", 2), ("Q", 0), ("Q", 1), ("VSS", 3), ("QB", 0), ("QB", 1), ("VSS", 4)],
    4: [("VSS", 5), ("OUT", 0), ("OUT", 1), ("VSS", 6)],
}
BUS_WIDTH = 0.4
# x and side of the long path's MIM
LONG_MIM = (0.8, 2.0)
# x of each latch node's MIM over the latch row, and their side
LATCH_MIMS = {"Q": 1.0, "QB": 3.8}
LATCH_MIM_SIDE = 1.0


def half_column(name):
    """One column of stage 1, drawn once and placed six times."""
    column = Column(name, COLUMN_WIDTH, half_rows(), CHANNELS)
    for index, lines in CHANNELS.items():
        for net, number in lines:
            if net != "VSS":
                column.extend(net, (net, number))
                if net == "LONG":
                    column.extend("LONG_OTHER", (net, number))
    x, side = LONG_MIM
    column.add_mim("fall_l", x, side, 1)
    for net, x in LATCH_MIMS.items():
        column.add_mim(net, x, LATCH_MIM_SIDE, 3)
    # ground lanes of the MIMs outside their plates, clear of capm.8 and capm.11
    column.assign_lanes(fixed={"VSS_1": 0.5, "VSS_2": 0.5, "VSS_3": 5.1})
    column.place()
    column.draw()
    return column


# Power-gating header (ip/tda_gate.sp, stage 1's sizes)


# header array: 4 rows of 52 fingers of 5/0.25, the last 8 of the top row are the sense PMOS
ROWS = 4
ROW_FINGERS = 52
SENSE_FINGERS = 8
FINGER_WIDTH = 5.0
HEADER_LENGTH = 0.25
BAR_GAP = 0.68
TAP_GAP = 0.4
TAP_HEIGHT = 0.41

# decap: 2 rows of 4 fingers of 4/4
DECAP_ROWS = 2
DECAP_FINGERS = 4
DECAP_SIDE = 4.0
DECAP_GAP = 0.6

MILLER_SIDE = 14.0

# supply strips on met3
STRIP = 2.0
VDDV_STRIP = 2.5
M3_WIDE_SPACE = 0.4

# column contacts and vias
MCON_PITCH = 0.368
COLUMN_METAL = 0.26
STRAP = 0.29
BUS_MARGIN = 0.1
BUS_SPLIT = 0.3


class Shifted:
    """Draws into a Layout with every coordinate moved by (x0, y0)."""

    def __init__(self, lay, x0, y0):
        self.lay, self.x0, self.y0 = lay, x0, y0

    def box(self, layer, x0, y0, x1, y1):
        self.lay.box(layer, x0 + self.x0, y0 + self.y0, x1 + self.x0, y1 + self.y0)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    # cuts with their own pads, so that they do not depend on the pad shapes of Layout.up
    def cut(self, name, x, y):
        draw_cut(self, x, y, HEADER_CUTS[name])


def grid(low, high, pitch):
    """Centres at pitch that fit between low and high, centred in the span."""
    count = int((high - low) / pitch + 1e-6) + 1
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def column_contacts(lay, x, y0, y1, vias=()):
    """mcons along a source/drain column between y0 and y1, a met1 strip over them, and via1s at vias."""
    rows = grid(y0 + 0.29, y1 - 0.29, MCON_PITCH)
    for y in rows:
        lay.centred("mcon", x, y, CONTACT, CONTACT)
    lay.box("met1", x - COLUMN_METAL / 2, rows[0] - 0.145, x + COLUMN_METAL / 2, rows[-1] + 0.145)
    for y in vias:
        lay.centred("via", x, y, 0.15, 0.15)


def gate_bar(lay, mos_list, y, licons, strap_x0, strap_x1, mcon_pitch):
    """A poly bar at y joining the fingers of the devices in mos_list, with licons at licons,
    a li strap, npc, and mcons up to a met1 strap from strap_x0 to strap_x1."""
    fingers = [(x, length) for mos in mos_list for x, length in zip(mos.gate, mos.lengths)]
    left = min(x - length / 2 for x, length in fingers)
    right = max(x + length / 2 for x, length in fingers)
    lay.box("poly", left, y - 0.165, right, y + 0.165)
    for x in licons:
        lay.centred("licon", x, y, CONTACT, CONTACT)
    lay.box("li", licons[0] - 0.165, y - CONTACT / 2, licons[-1] + 0.165, y + CONTACT / 2)
    lay.box("npc", licons[0] - 0.185, y - 0.185, licons[-1] + 0.185, y + 0.185)
    for x in grid(licons[0], licons[-1], mcon_pitch):
        lay.centred("mcon", x, y, CONTACT, CONTACT)
    lay.box("met1", strap_x0, y - STRAP / 2, strap_x1, y + STRAP / 2)


def gate_contact(lay, x, y):
    """A poly contact up to a met1 pad at (x, y)."""
    poly_contact(lay, x, y)
    # Draw the pad explicitly too, so that a narrower pad in poly_contact leaves no notch at the gate.
    lay.centred("poly", x, y, 0.33, 0.33)
    lay.cut("mcon", x, y)


def finger_poly(lay, mos, y0, y1):
    """Extend every finger of mos over y0 to y1."""
    for x, length in zip(mos.gate, mos.lengths):
        lay.box("poly", x - length / 2, y0, x + length / 2, y1)


def rail(lay, x0, x1, y, tap_end=None, pitch=0.5):
    """A met1 rail over a tap strip starting at y, with mcons on its li up to tap_end."""
    middle = y + TAP_HEIGHT / 2
    lay.box("met1", x0, middle - 0.18, x1, middle + 0.18)
    for x in grid(x0 + 0.3, (tap_end or x1) - 0.3, pitch):
        lay.centred("mcon", x, middle, CONTACT, CONTACT)
    return middle


def draw_gate(lay, x0, y0):
    """Draw tda_gate with its lower left corner at (x0, y0); returns the outline and ports."""
    lay = Shifted(lay, x0, y0)

    # plan the rows from the bottom
    header_x = 0.9
    tap_low = 0.9
    row_y = [tap_low + TAP_HEIGHT + TAP_GAP + index * (FINGER_WIDTH + BAR_GAP) for index in range(ROWS)]
    bar_y = [y + FINGER_WIDTH + BAR_GAP / 2 for y in row_y[:-1]]
    tap_high = row_y[-1] + FINGER_WIDTH + TAP_GAP
    well_top = tap_high + TAP_HEIGHT + WELL
    height = round(well_top + 0.66, 2)
    vddv_low = height - VDDV_STRIP

    # draw the header rows
    rows = [Mos(lay, header_x, y, FINGER_WIDTH, [HEADER_LENGTH] * ROW_FINGERS, "p") for y in row_y]
    header_right = rows[0].x1
    columns = rows[0].sd
    sense_first = ROW_FINGERS - SENSE_FINGERS + 1

    # name each column's net and the half of its row whose bus carries it
    def column_net(row, column):
        if column % 2 == 0:
            return "VDD"
        if row == ROWS - 1 and column >= sense_first:
            return "sense"
        return "VDDV"

    def half(row, net):
        low = (row_y[row] + BUS_MARGIN, row_y[row] + FINGER_WIDTH / 2 - BUS_SPLIT / 2)
        high = (row_y[row] + FINGER_WIDTH / 2 + BUS_SPLIT / 2, row_y[row] + FINGER_WIDTH - BUS_MARGIN)
        vdd_low = row % 2 == 0
        if net == "VDD":
            return low if vdd_low else high
        return high if vdd_low else low

    # contact every column and drop its vias into its bus
    for row in range(ROWS):
        for column, x in enumerate(columns):
            net = column_net(row, column)
            low, high = half(row, net)
            vias = grid(low + 0.4, high - 0.4, 0.675)
            column_contacts(lay, x, row_y[row], row_y[row] + FINGER_WIDTH, vias)

    # join the fingers on bars between rows and strap them out to the tie column
    tie_x = header_right + 0.45
    pitch = columns[3] - columns[1]
    for row, y in enumerate(bar_y):
        finger_poly(lay, rows[row], row_y[row] + FINGER_WIDTH, row_y[row + 1])
        gate_bar(lay, [rows[row], rows[row + 1]], y, columns[1:-1], columns[1] - 0.2, tie_x + 0.15, pitch)
    lay.box("met1", tie_x - 0.15, bar_y[0] - STRAP / 2, tie_x + 0.15, bar_y[-1] + STRAP / 2)

    # tap the well below the header
    tap(lay, header_x, tap_low, header_right, "n")
    low_rail = rail(lay, header_x, header_right, tap_low)

    # plan the logic under the MIM and the decap below it
    logic_x = tie_x + 0.6
    decap_tap = 0.64
    decap_y = [decap_tap + TAP_HEIGHT + 0.3 + index * (DECAP_SIDE + DECAP_GAP) for index in range(DECAP_ROWS)]
    middle_tap = decap_y[-1] + DECAP_SIDE + 0.3
    n_base = middle_tap + TAP_HEIGHT + 0.3
    p_base = row_y[-1]

    # draw the turn-off PMOS and the inverter pairs
    p_off = Mos(lay, logic_x, p_base, FINGER_WIDTH, [0.15] * 4, "p")
    pairs = {"wake": logic_x + 4.8, "go": logic_x + 9.4, "clamp_a": logic_x + 10.7, "clamp_b": logic_x + 12.0}
    p_width = {"wake": 4.0, "go": 2.0, "clamp_a": 4.0, "clamp_b": 5.0}
    n_width = {"wake": 2.0, "go": 3.0, "clamp_a": 1.5, "clamp_b": 2.0}
    fingers = {"wake": 1, "go": 1, "clamp_a": 1, "clamp_b": 2}
    p_pair = {name: Mos(lay, x, p_base, p_width[name], [0.15] * fingers[name], "p") for name, x in pairs.items()}
    n_pair = {name: Mos(lay, x, n_base, n_width[name], [0.15] * fingers[name], "n") for name, x in pairs.items()}

    # draw the rest of the N logic
    n_ramp = Mos(lay, logic_x, n_base, 3.0, [1.0], "n")
    n_kick = Mos(lay, logic_x + 2.0, n_base, 3.0, [0.5], "n")
    n_kicken = Mos(lay, logic_x + 3.5, n_base, 6.0, [0.15], "n")
    n_reset = Mos(lay, logic_x + 6.1, n_base, 1.0, [0.15], "n")
    n_sink = Mos(lay, logic_x + 7.3, n_base, 0.84, [1.0], "n")
    logic_right = p_pair["clamp_b"].x1
    n_all = [n_ramp, n_kick, n_kicken, n_reset, n_sink] + list(n_pair.values())
    p_all = [p_off] + list(p_pair.values())
    n_top = max(mos.top for mos in n_all)

    # cover the logic with one implant each, hvtp over all its PMOS, and the well
    lay.box("nsdm", logic_x - IMPLANT, n_base - IMPLANT, logic_right + IMPLANT, n_top + IMPLANT)
    lay.box("psdm", logic_x - IMPLANT, p_base - IMPLANT, logic_right + IMPLANT,
            max(mos.top for mos in p_all) + IMPLANT)
    lay.box("hvtp", logic_x - 0.18, p_base - 0.18, logic_right + 0.18, max(mos.top for mos in p_all) + 0.18)
    lay.box("nwell", header_x - WELL, tap_low - WELL, header_right + WELL, well_top)
    lay.box("nwell", header_right, p_base - 0.3, logic_right + WELL, well_top)

    # tap the well above the header and the P logic
    tap(lay, header_x, tap_high, logic_right, "n")
    high_rail = rail(lay, header_x, logic_right, tap_high)

    # place the met1 tracks between the P and N logic
    gate_y = bar_y[-1]
    wake_y = gate_y - 0.71
    sleep_y = wake_y - 1.7
    go_y = sleep_y - 1.0
    sense_y = go_y - 0.6
    link_y = n_base + 2.34
    if n_kicken.top + 0.6 > wake_y or n_pair["go"].top + 0.35 > sense_y:
        raise ValueError("gap tracks overlap the N logic")

    # take the PMOS sources up to the top rail and the turn-off drains down to the gate strap
    for mos, indices in [(p_off, [0, 2, 4])] + [(p_pair[name], [0, 2][:fingers[name]]) for name in pairs]:
        for index in indices:
            x = mos.sd[index]
            column_contacts(lay, x, mos.y, mos.top)
            lay.box("met1", x - COLUMN_METAL / 2, mos.y + 0.3, x + COLUMN_METAL / 2, high_rail)
    for index in (1, 3):
        x = p_off.sd[index]
        lay.box("li", x - CONTACT / 2, gate_y - CONTACT / 2, x + CONTACT / 2, p_off.y + 0.3)
        lay.centred("mcon", x, gate_y, CONTACT, CONTACT)
    lay.box("met1", tie_x - 0.15, gate_y - STRAP / 2, p_off.sd[3] + 0.145, gate_y + STRAP / 2)

    # join the turn-off gates on a bar, which the ramp finger meets from below
    finger_poly(lay, p_off, wake_y, p_off.y)
    gate_bar(lay, [p_off], wake_y, p_off.sd[1:4], p_off.sd[1] - 0.145, pairs["wake"] + 0.72, 0.43)
    finger_poly(lay, n_ramp, n_ramp.top, wake_y)

    # contact the kick enable gate on the wake track
    finger_poly(lay, n_kicken, n_kicken.top, wake_y)
    gate_contact(lay, n_kicken.gate[0], wake_y)

    # run each inverter gate from N to P and contact it beside the source column
    pair_gate_y = {"wake": sleep_y, "go": sense_y, "clamp_a": sense_y, "clamp_b": go_y}
    for name in pairs:
        n, p = n_pair[name], p_pair[name]
        finger_poly(lay, n, n.top, p.y)
        x, y = n.sd[0], pair_gate_y[name]
        lay.box("poly", x, y - 0.075, n.gate[-1] + 0.075, y + 0.075)
        gate_contact(lay, x, y)
        # join the drains across the gap on li
        lay.box("li", n.sd[1] - CONTACT / 2, n.top - 0.3, n.sd[1] + CONTACT / 2, p.y + 0.3)

    # take the NMOS sources down to the middle tap
    n_sources = [(n_pair[name], index) for name in pairs for index in [0, 2][:fingers[name]]]
    for mos, index in [(n_ramp, 1), (n_kicken, 1), (n_reset, 1), (n_sink, 1)] + n_sources:
        x = mos.sd[index]
        lay.box("li", x - CONTACT / 2, middle_tap + 0.12, x + CONTACT / 2, mos.y + 0.3)

    # join the ramp and kick drains to the tie column
    for mos in (n_ramp, n_kick):
        lay.centred("mcon", mos.sd[0], link_y, CONTACT, CONTACT)
    lay.box("met1", tie_x - 0.15, link_y - STRAP / 2, n_kick.sd[0] + 0.145, link_y + STRAP / 2)

    # join the kick tail on li
    lay.box("li", n_kick.sd[1], n_base + 1.5 - CONTACT / 2, n_kicken.sd[0], n_base + 1.5 + CONTACT / 2)

    # join the wake drains to the wake track
    lay.cut("mcon", n_pair["wake"].sd[1], wake_y)

    # join the SLEEP gates and take SLEEP down to the bottom edge
    lay.box("poly", n_reset.gate[0] - 0.075, n_reset.top, n_reset.gate[0] + 0.075, sleep_y)
    gate_contact(lay, n_reset.gate[0], sleep_y)
    lay.hwire("met1", sleep_y, n_pair["wake"].sd[0] - 0.145, n_reset.gate[0] + 0.145, STRAP)
    sleep_x = (n_pair["wake"].sd[1] + n_reset.sd[0]) / 2
    lay.cut("via1", sleep_x, sleep_y)
    lay.vwire("met2", sleep_x, 0, sleep_y + 0.16, 0.3)

    # join the go drains to the kick and sink gates
    for mos in (n_kick, n_sink):
        lay.box("poly", mos.gate[0] - mos.lengths[0] / 2, mos.top, mos.gate[0] + mos.lengths[0] / 2, go_y)
        gate_contact(lay, mos.gate[0], go_y)
    lay.cut("mcon", n_pair["go"].sd[1], go_y)
    lay.hwire("met1", go_y, n_kick.gate[0] - 0.145, n_pair["go"].sd[1] + 0.145, STRAP)

    # join the reset and sink drains to the go gates, fed from the sense columns on met2
    for mos in (n_reset, n_sink):
        x = mos.sd[0]
        lay.box("li", x - CONTACT / 2, mos.top - 0.3, x + CONTACT / 2, sense_y + CONTACT / 2)
        lay.cut("mcon", x, sense_y)
    lay.hwire("met1", sense_y, n_reset.sd[0] - 0.145, n_pair["go"].sd[0] + 0.145, STRAP)
    sense_drop = n_sink.x1 + 0.2
    lay.cut("via1", sense_drop, sense_y)

    # take CLAMP_N down to the bottom edge and CLAMPD_N up to the top edge
    clamp_x = n_pair["clamp_a"].sd[0]
    lay.cut("via1", clamp_x, sense_y)
    lay.vwire("met2", clamp_x, 0, sense_y + 0.16, 0.3)
    lay.cut("mcon", n_pair["clamp_a"].sd[1], go_y)
    lay.hwire("met1", go_y, n_pair["clamp_a"].sd[1] - 0.145, n_pair["clamp_b"].sd[0] + 0.145, STRAP)
    clampd_x = n_pair["clamp_b"].sd[1]
    clampd_y = go_y + 1.5
    lay.cut("mcon", clampd_x, clampd_y)
    lay.cut("via1", clampd_x, clampd_y)
    lay.vwire("met2", clampd_x, clampd_y - 0.16, height, 0.3)

    # draw the decap with VDDV on its shared bar and VSS on every column and both taps
    decap = [Mos(lay, logic_x, y, DECAP_SIDE, [DECAP_SIDE] * DECAP_FINGERS, "n") for y in decap_y]
    decap_right = decap[0].x1
    lay.box("nsdm", logic_x - IMPLANT, decap_y[0] - IMPLANT, decap_right + IMPLANT, decap_y[-1] + DECAP_SIDE + IMPLANT)
    decap_bar = decap_y[0] + DECAP_SIDE + DECAP_GAP / 2
    finger_poly(lay, decap[0], decap_y[0] + DECAP_SIDE, decap_y[1])
    gate_bar(lay, decap, decap_bar, grid(logic_x + 0.5, decap_right - 0.5, 0.4),
             logic_x + 0.3, decap_right - 0.3, 1.0)
    for x in decap[0].sd:
        lay.box("li", x - CONTACT / 2, decap_tap + 0.12, x + CONTACT / 2, decap_y[0] + 0.3)
        lay.box("li", x - CONTACT / 2, decap_y[1] + DECAP_SIDE - 0.3, x + CONTACT / 2, middle_tap + 0.29)
    tap(lay, logic_x, decap_tap, decap_right, "p")
    tap(lay, logic_x, middle_tap, decap_right, "p")
    vss_x = decap_right + 0.45
    bottom_rail = rail(lay, logic_x, vss_x + 0.15, decap_tap, decap_right)
    middle_rail = rail(lay, logic_x, vss_x + 0.15, middle_tap, decap_right)
    lay.box("met1", vss_x - 0.15, bottom_rail, vss_x + 0.15, middle_rail)
    width = round(vss_x + 0.5, 2)

    # join the decap gate to the lowest VDDV bus on met2
    for x in (logic_x + 0.45, logic_x + 0.85):
        lay.cut("via1", x, decap_bar)
    lay.box("met2", header_right - 0.55, decap_bar - 0.3, logic_x + 1.05, decap_bar + 0.3)

    # draw the header buses, merged across a bar where both halves carry one net
    vdd_left, vdd_right = 0.2, header_right
    vddv_left, vddv_right = header_x + 0.4, header_right - 0.35
    sense_left = columns[sense_first] - 0.3
    rows01 = (half(0, "VDDV")[0], half(1, "VDDV")[1])
    rows12 = (half(1, "VDD")[0], half(2, "VDD")[1])
    rows23 = (half(2, "VDDV")[0], half(3, "VDDV")[1])
    lay.box("met2", vdd_left, tap_low - 0.05, vdd_right, half(0, "VDD")[1])
    lay.box("met2", vdd_left, rows12[0], vdd_right, rows12[1])
    lay.box("met2", vdd_left, half(3, "VDD")[0], vdd_right, tap_high + TAP_HEIGHT + 0.04)
    lay.box("met2", vddv_left, rows01[0], vddv_right, rows01[1])
    lay.box("met2", vddv_left, rows23[0], vddv_right, row_y[3] - 0.3)
    lay.box("met2", vddv_left, row_y[3] - 0.3, columns[sense_first - 2] + 0.3, rows23[1])

    # route the sense wire from its columns to its drop beside the sink
    sense_low, sense_high = half(3, "sense")
    lay.box("met2", sense_left, sense_low, header_right + 0.2, sense_high)
    lay.box("met2", header_right + 0.2, sense_low, sense_drop + 0.15, sense_low + 0.6)
    lay.box("met2", sense_drop - 0.15, sense_y - 0.16, sense_drop + 0.15, sense_low + 0.6)

    # join the tap rails to the VDD buses
    for x in grid(header_x + 0.4, header_right - 0.4, 1.0):
        lay.centred("via", x, low_rail, 0.15, 0.15)
        lay.centred("via", x, high_rail, 0.15, 0.15)

    # draw the met3 strips and the VDDV plane over the header
    lay.box("met3", 0, 0, width, STRIP)
    lay.box("met3", 0, STRIP + M3_WIDE_SPACE, STRIP, vddv_low - M3_WIDE_SPACE)
    lay.box("met3", 0, vddv_low, width, height)
    plane_left, plane_right = STRIP + M3_WIDE_SPACE, tie_x - 0.25 - M3_WIDE_SPACE
    lay.box("met3", plane_left, STRIP + M3_WIDE_SPACE, plane_right, vddv_low)

    # join the VDD buses to the VDD strip
    vdd_buses = [(tap_low - 0.05, half(0, "VDD")[1]), rows12, (half(3, "VDD")[0], tap_high + TAP_HEIGHT + 0.04)]
    for low, high in vdd_buses:
        low, high = max(low, STRIP + M3_WIDE_SPACE), min(high, vddv_low - M3_WIDE_SPACE)
        for y in grid(low + 0.25, high - 0.25, 0.4):
            for x in grid(0.45, STRIP - 0.35, 0.4):
                lay.centred("via2", x, y, 0.2, 0.2)

    # join the VDDV buses to the plane
    for low, high, right in [(rows01[0], rows01[1], vddv_right), (rows23[0], row_y[3] - 0.3, vddv_right),
                             (row_y[3] - 0.3, rows23[1], columns[sense_first - 2] + 0.3)]:
        for y in grid(low + 0.3, high - 0.3, 0.8):
            for x in grid(plane_left + 0.3, right - 0.3, 1.0):
                lay.centred("via2", x, y, 0.2, 0.2)

    # join the bottom rail to the VSS strip, clear of the pin wires
    for x in grid(logic_x + 0.5, vss_x, 1.2):
        if min(abs(x - sleep_x), abs(x - clamp_x)) > 0.6:
            lay.cut("via1", x, bottom_rail)
            lay.cut("via2", x, bottom_rail)

    # place the Miller capacitor under the VDDV strip and take its top plate to the tie column on met4
    miller_x = tie_x + 0.25 + 1.6
    miller_y = vddv_low - MILLER_SIDE
    mim(lay, miller_x, miller_y, MILLER_SIDE)
    lay.cut("via1", tie_x, gate_y)
    lay.cut("via2", tie_x, gate_y)
    lay.cut("via3", tie_x, gate_y)
    lay.box("met4", tie_x - 0.25, gate_y - 0.5, miller_x + 0.5, gate_y + 0.5)

    # report the outline and the ports in the caller's coordinates
    outline = (x0, y0, x0 + width, y0 + height)

    def place(x, y):
        return (round(x0 + x, 4), round(y0 + y, 4))

    ports = {
        "VDDV": {"metal": "met3", "box": place(0, vddv_low) + place(width, height)},
        "VDD": {"metal": "met3", "box": place(0, STRIP + M3_WIDE_SPACE) + place(STRIP, vddv_low - M3_WIDE_SPACE)},
        "VSS": {"metal": "met3", "box": place(0, 0) + place(width, STRIP)},
        "SLEEP": {"metal": "met2", "box": place(sleep_x - 0.15, 0) + place(sleep_x + 0.15, 0.3)},
        "CLAMP_N": {"metal": "met2", "box": place(clamp_x - 0.15, 0) + place(clamp_x + 0.15, 0.3)},
        "CLAMPD_N": {"metal": "met2", "box": place(clampd_x - 0.15, height - 0.3) + place(clampd_x + 0.15, height)},
    }
    return {"outline": outline, "ports": ports}


# Core: a row of translated columns, A B B A between two dummies, joined by buses

# inner nets of a half by their names in the schematic's hierarchy (ip/tda_half.sp)
SCHEMATIC_NAMES = {"cn": "xclamp_mid", "n1s": "xshort_n1", "n1l": "xlong_n1", "nset": "xset_n", "nreset": "xreset_n",
                   "qs": "xlatch_qs", "qr": "xlatch_qr", "x": "xfilter_x"}
A_NETS = {"IN": "IN_P", "LONG": "lp", "LONG_OTHER": "ln", "Q": "qa", "QB": "qba", "OUT": "OUT_P"}
B_NETS = {"IN": "IN_N", "LONG": "ln", "LONG_OTHER": "lp", "Q": "qb", "QB": "qbb", "OUT": "OUT_N"}
SIDE_STRAPS = 3.0


def via_row(lay, x, y, lower, upper, width, count):
    """count vias side by side across a strap of width centred at x."""
    pitch = width / count
    for index in range(count):
        lay.metal_via(x - width / 2 + pitch * (index + 0.5), y, lower, upper)


def draw_core(lay, x0, y0):
    """Place the columns with their buses and supply straps; returns port positions."""
    plain = other = half_column("tda_half")
    width = COLUMN_WIDTH
    left = x0 + SIDE_STRAPS
    # Every column is a translated copy, and a dummy half closes each end of the row,
    # so each real column has the same neighbours on both sides.
    placed = [
        (plain, left, None, 0, "xd1"),
        (plain, left + width, A_NETS, 1, "xa1"),
        (plain, left + 2 * width, B_NETS, 1, "xb1"),
        (other, left + 3 * width, B_NETS, 2, "xb2"),
        (other, left + 4 * width, A_NETS, 2, "xa2"),
        (other, left + 5 * width, None, 0, "xd2"),
    ]
    lanes = {}
    for column, origin, nets, side, instance in placed:
        lay.cell.add(gdstk.Reference(column.lay.cell, (origin, y0)))
        # name the inner nets in the top cell, as the schematic's flattened names
        for local, (x, y) in column.net_points.items():
            if (nets is None and local not in ("IN", "CLAMP", "LONG_OTHER")) or (nets and local not in A_NETS
                                                                              and local != "CLAMP"):
                lay.label("met1", origin + x, y0 + y, f"{instance}_{SCHEMATIC_NAMES.get(local, local)}")
        if nets is None:
            # tie the dummy's input and its other long-path input to a ground rail that their lanes cross
            for local, row in (("IN", 1), ("LONG_OTHER", 2)):
                lay.up(origin + column.lanes[local], y0 + column.rows[row].y0 + 0.205, "met2")
            lanes.setdefault("CLAMP", []).append((origin + column.lanes["CLAMP"], "CLAMP"))
            continue
        for local, lane in column.lanes.items():
            net = nets.get(local, local)
            if net in ("lp", "ln"):
                net = f"{net}_{side}"
            lanes.setdefault(local, []).append((origin + lane, net))

    # bus lines: each pair spans the same length, and each column drops to its own line
    right = left + 6 * width
    spans = {}
    for local in ("IN", "CLAMP", "LONG", "LONG_OTHER", "Q", "QB", "OUT"):
        for x, net in lanes[local]:
            number = 1 if net in ("IN_N", "qb", "qbb", "OUT_N") or net.startswith("ln") else 0
            y = y0 + plain.lines[("LONG" if local == "LONG_OTHER" else local, number)]
            lay.up(x, y, "met3")
            spans.setdefault(net, (y, []))[1].append(x)
    groups = [("IN_P", "IN_N"), ("qa", "qb"), ("qba", "qbb"), ("OUT_P", "OUT_N"), ("CLAMP",),
              ("lp_1", "ln_1"), ("lp_2", "ln_2")]
    # each line runs on over the dummies, so that no matched half sees a line end
    for group in groups:
        low, high = left + 0.2, right - 0.2
        if group == ("CLAMP",):
            low, high = x0 + 2.2, right + SIDE_STRAPS - 2.2
        elif group[0].endswith("_1"):
            high = left + 3 * width - 0.2
        elif group[0].endswith("_2"):
            low = left + 3 * width + 0.2
        for net in group:
            lay.hwire("met3", spans[net][0], low, high, BUS_WIDTH)

    # supply straps on both sides, joined to every row's rails
    ports = {net: (spans[net][0], min(spans[net][1])) for net in ("IN_P", "IN_N", "OUT_P", "OUT_N", "CLAMP")}
    for net in ("lp_1", "ln_1", "lp_2", "ln_2"):
        lay.label("met3", min(spans[net][1]), spans[net][0], net)
    straps = {"VSS": (x0 + 0.55, right + SIDE_STRAPS - 0.55), "VDD": (x0 + 1.6, right + SIDE_STRAPS - 1.6)}
    top = y0 + plain.top
    for net, xs in straps.items():
        for x in xs:
            lay.vwire("met2", x, y0, top, 0.8)
    for row in plain.rows:
        for net, y in (("VSS", row.y0 + 0.205), ("VDD", row.ntap + 0.205)):
            lay.hwire("met1", y0 + y, x0 + 0.1, right + SIDE_STRAPS - 0.1, 0.41)
            for x in straps[net]:
                via_row(lay, x, y0 + y, "met1", "met2", 0.8, 2)
    return {"ports": ports, "straps": straps, "bottom": y0, "top": top, "right": right + SIDE_STRAPS}


# Stage 1: the header below, the core above it

CORE_X = 1.6
CORE_GAP = 1.0


def draw_stage():
    lay = Layout("tda_stage1")
    header = Layout("tda_stage1_gate")
    gate = draw_gate(header, 0, 0)
    lay.cell.add(gdstk.Reference(header.cell, (0, 0)))
    ports = gate["ports"]
    base = gate["outline"][3] + CORE_GAP
    core = draw_core(lay, CORE_X, base)

    # gated supply: the core's straps land on the header's VDDV strip
    strip = ports["VDDV"]["box"]
    for x in core["straps"]["VDD"]:
        lay.box("met3", x - 0.25, strip[1] + 0.5, x + 0.25, base + 1.35)
        for y in (0.3, 0.7, 1.1):
            lay.up(x, base + y, "met3")

    # ground: the core's straps drop on met4 to the header's VSS strip
    ground = ports["VSS"]["box"]
    for x in core["straps"]["VSS"]:
        via_row(lay, x, base + 2.0, "met2", "met4", 0.8, 2)
        lay.vwire("met4", x, (ground[1] + ground[3]) / 2 - 0.25, base + 2.25, 0.8)
        via_row(lay, x, (ground[1] + ground[3]) / 2, "met3", "met4", 0.8, 2)

    # clamp: from the header's driver up the right side to the clamp line
    pin = ports["CLAMPD_N"]["box"]
    pin_x = (pin[0] + pin[2]) / 2
    jog = strip[3] + 0.75
    riser = core["right"] - 2.55
    lay.box("met2", pin[0], pin[1], pin[2], jog + 0.19)
    lay.up(pin_x, jog, "met3")
    lay.hwire("met3", jog, pin_x - 0.25, riser + 0.25, BUS_WIDTH)
    lay.up(riser, jog, "met3")
    clamp_y = core["ports"]["CLAMP"][0]
    lay.vwire("met2", riser, jog, clamp_y, LANE_WIDTH)
    lay.up(riser, clamp_y, "met3")

    # ports
    for net, (y, x) in core["ports"].items():
        lay.label("met3", x, y, net if net != "CLAMP" else "clamp")
    for net in ("SLEEP", "CLAMP_N", "VDD", "VSS"):
        x0, y0, x1, y1 = ports[net]["box"]
        lay.label(ports[net]["metal"], (x0 + x1) / 2, (y0 + y1) / 2, net)
    lay.label("met3", (strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2, "vddv")
    return lay


def main():
    print("tda_stage1: drawing header, core and buses")
    lay = draw_stage()
    library = gdstk.Library()
    for cell in lay.cell.dependencies(True):
        library.add(cell)
    library.add(lay.cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS))
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"tda_stage1: {x1 - x0:.2f} x {y1 - y0:.2f} um, wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
