"""Layout of cdta1, the current amplifier of the multiplier core."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells"))
import kit  # noqa: E402
import rppd  # noqa: E402

# rows, channels and tracks
LEFT = 14.0
DEVICE_GAP = 2.0
RESISTOR_GAP = 1.0
BAR_CLEARANCE = 1.0
TRACK_WIDTH = 0.3
SUPPLY_WIDTH = 1.0
TRACK_SPACE = 0.4
SPACE = 0.25
SUPPLIES = ("VDD", "VSS")

# kit.mos bars and resistor heads
BAR_BELOW = 0.64
BAR_ABOVE = 0.96
HEAD = 0.28

# east block of the small rows, next to the X1A port
FOLD = 202.0

# resistor segments sit 0.36 um apart, where their implant and salicide blocks merge
NARROW_PITCH = 0.86
WIDE_PITCH = 3.36

# Mirror-family resistor band. Row B is row A mirrored about the band's centre, with RN3 and
# RN4 exchanged and a dummy in place of RB9's odd segment, so every resistor's centroid lies at
# the centre of the band. x and y are dummies on VSS and VDD.
BAND_A = "xPd8Zz9n08zPZn8ZdPd8Zn9Pz0zZ8nPZn8PdZzP8d9n0dZPn8dZ9dZPzZ8d0nPZz98nZdP8nZ8zP0n9dZ8zPx"
BAND_B = "yPd8Zz9n0Pd8Zn8PzZn89dZPn0z8ZdPZz9Zz8nPZz0nyz8PdZzP8nZPn8Zd0dP9nZ8zPzZ8nZPd80n9dZ8zPy"
# name, width, length (um), signal end, supply end
BAND_RESISTORS = {
    "P": ("RP1", 3, 1259.12, "sp1", "VSS"),
    "8": ("RB8", 3, 1259.12, "sb8", "VSS"),
    "9": ("RB9", 3, 524.49, "sb9", "VSS"),
    "0": ("RB10", 3, 476.78, "sb10", "VDD"),
    "Z": ("RZ1", 3, 1430.86, "szt", "VDD"),
    "n": ("RN1", 0.5, 1070.11, "sn1", "VSS"),
    "d": ("RN3", 0.5, 972.8, "snd", "VDD"),
    "z": ("RN4", 0.5, 972.8, "snz", "VDD"),
}
BAND_DUMMIES = {"x": "VSS", "y": "VDD"}
# Segments of different lengths cannot share one salicide block, so the band keeps its
# segments apart by the block's own space rule rather than merging them as the rows below do
BAND_GAP = 0.82
BAND_MARGIN = 1.0
JOIN_CLEARANCE = 0.8

# supply trunks on the west edge
VSS_TRUNK = (2.0, 5.0)
VDD_TRUNK = (6.0, 9.0)


def snap(value):
    return round(round(value / kit.GRID) * kit.GRID, 3)


class Wiring:
    """Metal2 to Metal4 shapes with their nets, checked for shorts and gaps at the end."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def rect(self, layer, net, x1, y1, x2, y2):
        box = kit.rect(self.cell, layer, snap(x1), snap(y1), snap(x2), snap(y2))
        self.shapes.append((layer, net, box))
        return box

    def via(self, net, x, y, bottom, top, columns=1, rows=1):
        x, y = snap(x), snap(y)
        kit.via(self.cell, x, y, bottom, top, columns, rows)
        # a lone pad in the middle of a stack is too small for the area rule
        stack = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
        for layer in stack[1:-1]:
            if layer in ("Metal2", "Metal3", "Metal4"):
                self.rect(layer, net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def check(self):
        problems = []
        for layer in ("Metal2", "Metal3", "Metal4"):
            items = sorted((box.left, index, net, box) for index, (name, net, box)
                           in enumerate(self.shapes) if name == layer)
            active = []
            for left, _, net, box in items:
                active = [entry for entry in active if entry[1].right + SPACE > left]
                for other_net, other in active:
                    dx = max(0.0, other.left - box.right, box.left - other.right)
                    dy = max(0.0, other.bottom - box.top, box.bottom - other.top)
                    touching = dx < 1e-6 and dy < 1e-6
                    if touching and net != other_net:
                        problems.append(f"{layer} short {net}/{other_net} at {box}")
                    elif not touching and dx < SPACE - 1e-6 and dy < SPACE - 1e-6:
                        problems.append(f"{layer} gap {net}/{other_net} at {box} and {other}")
                active.append((net, box))
        if problems:
            raise RuntimeError("\n".join(problems[:40]))


class Channel:
    """Horizontal Metal3 tracks, one per net, between two rows."""

    def __init__(self, wiring, bottom, nets):
        self.wiring = wiring
        self.bottom = bottom
        self.centre = {}
        self.spans = {}
        y = bottom + BAR_CLEARANCE
        for net in nets:
            width = SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH
            self.centre[net] = snap(y + width / 2)
            y += width + TRACK_SPACE
        self.top = snap(y - TRACK_SPACE + BAR_CLEARANCE)

    def extend(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def reach(self, net, x, y):
        """A Metal2 stub from a Metal1 terminal at (x, y) to the track of net."""
        track = self.centre[net]
        self.wiring.via(net, x, y, "Metal1", "Metal2")
        low, high = min(y, track), max(y, track)
        self.wiring.rect("Metal2", net, x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        self.wiring.via(net, x, track, "Metal2", "Metal3")
        self.extend(net, x)

    def box(self, net):
        low, high = self.spans[net]
        half = (SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH) / 2
        if high - low < 0.5:
            high = low + 0.5
        return pya.DBox(low - 0.15, self.centre[net] - half, high + 0.15, self.centre[net] + half)

    def finish(self):
        for net in self.spans:
            box = self.box(net)
            self.wiring.rect("Metal3", net, box.left, box.bottom, box.right, box.top)


class Row:
    """Devices on one baseline, wired down into one channel and up into the next."""

    def __init__(self, below, height):
        self.below = below
        self.y = snap(below.top + BAR_BELOW)
        self.top = snap(self.y + height + BAR_ABOVE)
        self.above = None
        self.x = LEFT
        self.spots = []  # device gaps and mid-finger points, free for taps


class Floorplan:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.wiring = Wiring(cell)
        self.channels = []

    def channel(self, bottom, nets):
        channel = Channel(self.wiring, bottom, nets)
        self.channels.append(channel)
        return channel

    def row(self, below, height, above_nets):
        row = Row(below, height)
        row.above = self.channel(row.top, above_nets)
        return row

    # devices

    def mos(self, row, kind, w, l, ng, even, odd, gate, x=None):
        """A kit.mos device at the row's cursor, every strip wired to its channel."""
        x = row.x if x is None else x
        bars = kit.mos(self.cell, kind, w, l, ng, x, row.y)
        pitch = l + 0.38
        width = ng * pitch + 0.30
        for index in range(ng + 1):
            strip = snap(x + 0.15 + index * pitch)
            if index % 2 == 0:
                row.below.reach(even, strip, bars["even"].center().y)
            else:
                row.above.reach(odd, strip, bars["odd"].center().y)
        # the gate via sits at the right end of its contact, clear of the last strip's stub
        row.above.reach(gate, bars["gate"].right - 0.15, bars["gate"].center().y)
        if l >= 4:
            row.spots += [snap(x + 0.34 + l / 2 + index * pitch) for index in range(ng)]
        row.spots.append(snap(x + width + 0.55 + DEVICE_GAP / 2))
        row.x = snap(x + width + 0.55 + DEVICE_GAP)
        return x

    def resistor(self, row, kind, w, total, count, first, last, x=None, flip=False, pitch=None,
                 heads=True):
        """A serial rppd or rhigh; its ends go to the channel beside them."""
        x = row.x if x is None else x
        pitch = pitch or (WIDE_PITCH if w > 1 else NARROW_PITCH)
        # Every rppd segment brings its own head resistance, so the segments are shortened by
        # the heads that the schematic's single resistor does not have. Uneven heads across the
        # p1 family moved the filter's offset by 6 mV.
        extra = (count - 1) * rppd.head_length(w * 1e-6) * 1e6 if kind == "rppd" and heads else 0.0
        length = snap((total - extra) / count)
        assert abs(length * count + extra - total) < 0.05, (total, count)
        device = kit.pcell(self.layout, kind, w=f"{w:g}u", l=f"{length:.3f}u", b="0",
                           NumberOfSegments=count, SegmentSpacing=f"{pitch:g}u")
        kit.place(self.cell, device, x, snap(row.y + length) if flip else row.y, mirror=flip)
        low, high = (row.below, row.y - HEAD), (row.above, row.y + length + HEAD)
        if flip:
            low, high = high, low
        first_end = low
        last_end = low if count % 2 == 0 else high
        first_end[0].reach(first, x + w / 2, first_end[1])
        last_end[0].reach(last, snap(x + (count - 1) * pitch + w / 2), last_end[1])
        row.x = snap(x + (count - 1) * pitch + w + RESISTOR_GAP)
        return x

    def capacitor(self, row, size, top, bottom):
        """A MIM capacitor; its plates drop to the tracks of the channel below."""
        x, y = snap(row.x + 0.6), snap(row.y + 1.0)
        kit.place(self.cell, kit.pcell(self.layout, "cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)
        channel = row.below
        plate = snap(x + 1.5)
        track = channel.centre[top]
        kit.rect(self.cell, "TopMetal1", plate - 0.9, track - 0.9, plate + 0.9, y + 2.0)
        self.wiring.via(top, plate, track, "Metal3", "TopMetal1")
        channel.extend(top, plate)
        tab = snap(x + size - 1.0)
        track = channel.centre[bottom]
        kit.rect(self.cell, "Metal5", tab - 0.5, track - 0.5, tab + 0.5, y)
        self.wiring.via(bottom, tab, track, "Metal3", "Metal5")
        channel.extend(bottom, tab)
        row.x = snap(x + size + 0.6 + 2.0)

    def tie(self, channel, net, x):
        """A substrate (VSS) or N-well (VDD) tap under the supply track."""
        kind = "ptap1" if net == "VSS" else "ntap1"
        y = channel.centre[net]
        tap = kit.pcell(self.layout, kind, w="1u", l="1u")
        kit.place(self.cell, tap, snap(x - 0.5), snap(y - 0.5))
        self.wiring.via(net, x, y, "Metal1", "Metal3")
        channel.extend(net, x)

    def ties(self, channel, net, rows, start=0.0, stop=1e9, step=8.0):
        """Taps along a supply track, in the gaps and mid-finger spots of the given rows."""
        y = channel.centre[net]
        stubs = [box for layer, _, box in self.wiring.shapes
                 if layer == "Metal2" and box.bottom <= y <= box.top]
        last = -1e9
        for x in sorted(spot for row in rows for spot in row.spots):
            clear = all(abs(box.center().x - x) > 0.8 for box in stubs)
            if clear and start <= x <= stop and x - last >= step:
                self.tie(channel, net, x)
                last = x

    def trunk(self, net, x, channels, width=0.3, columns=1):
        """A Metal4 run joining the tracks of net in several channels."""
        ys = [channel.centre[net] for channel in channels]
        low, high = min(ys) - 0.15, max(ys) + 0.15
        self.wiring.rect("Metal4", net, x - width / 2, low, x + width / 2, high)
        for channel in channels:
            self.wiring.via(net, x, channel.centre[net], "Metal3", "Metal4", columns=columns)
            channel.extend(net, x - (width / 2 - 0.15))
            channel.extend(net, x + (width / 2 - 0.15))


def segment_lengths(w, total, count):
    """Lengths of count series segments that, with their extra heads, add up to total."""
    body = total - (count - 1) * rppd.head_length(w * 1e-6) * 1e6
    base, extra = divmod(round(body / kit.GRID), count)
    return [snap((base + (1 if index < extra else 0)) * kit.GRID) for index in range(count)]


class Joins:
    """Metal3 tracks for the joins on one side of a resistor row, packed left to right."""

    def __init__(self, wiring):
        self.wiring = wiring
        self.items = []

    def add(self, net, first, second):
        self.items.append((net, first, second))

    def pack(self, bottom):
        ends = []
        self.tracks = []
        for net, first, second in sorted(self.items, key=lambda item: min(item[1][0], item[2][0])):
            low, high = sorted((first[0], second[0]))
            for index, right in enumerate(ends):
                if right + JOIN_CLEARANCE <= low:
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = high
            self.tracks.append((net, first, second, index))
        self.bottom = bottom
        self.top = snap(bottom + 2 * BAR_CLEARANCE + len(ends) * (TRACK_WIDTH + TRACK_SPACE))
        return self.top

    def draw(self, heads):
        for net, first, second, index in self.tracks:
            y = snap(self.bottom + BAR_CLEARANCE + TRACK_WIDTH / 2 + index * (TRACK_WIDTH + TRACK_SPACE))
            for x, end in (first, second):
                head = heads(end)
                self.wiring.via(net, x, head, "Metal1", "Metal2")
                self.wiring.rect("Metal2", net, x - 0.15, min(head, y) - 0.15, x + 0.15, max(head, y) + 0.15)
                self.wiring.via(net, x, y, "Metal2", "Metal3")
            low, high = sorted((first[0], second[0]))
            self.wiring.rect("Metal3", net, low - 0.15, y - 0.15, high + 0.15, y + 0.15)


def mirror_band(plan, below, above_nets):
    """The p1 and n1 mirror-family resistors as two rows of interleaved segments."""
    cell, layout = plan.cell, plan.layout
    rows = {"A": BAND_A, "B": BAND_B}
    assert len(BAND_A) == len(BAND_B)

    # slots
    width = {letter: BAND_RESISTORS[letter][1] if letter in BAND_RESISTORS else 3
             for letter in set(BAND_A + BAND_B)}
    lefts = []
    x = LEFT
    for letter in BAND_A:
        lefts.append(snap(x))
        x += width[letter] + BAND_GAP
    for index, (a, b) in enumerate(zip(BAND_A, BAND_B)):
        assert width[a] == width[b] and width[a] == width[BAND_A[-1 - index]], index
    centre = [snap(left + width[letter] / 2) for left, letter in zip(lefts, BAND_A)]

    # each resistor runs right to left through row B, drops to row A at its leftmost slot,
    # and runs left to right through row A
    paths = {}
    for letter in BAND_RESISTORS:
        upper = sorted((k for k, item in enumerate(BAND_B) if item == letter), reverse=True)
        lower = sorted(k for k, item in enumerate(BAND_A) if item == letter)
        assert upper[-1] == lower[0], letter
        paths[letter] = [("B", k) for k in upper] + [("A", k) for k in lower]
    lengths = {}
    for letter, path in paths.items():
        _, w, total, _, _ = BAND_RESISTORS[letter]
        for step, length in zip(path, segment_lengths(w, total, len(path))):
            lengths[step] = length
    common = lengths[paths["Z"][0]]
    for row, pattern in rows.items():
        for k, letter in enumerate(pattern):
            lengths.setdefault((row, k), common)
    tallest = max(lengths.values())

    # joins, terminals and straight drops from row B to row A
    joins = {(row, side): Joins(plan.wiring) for row in rows for side in ("bottom", "top")}
    terminals = []
    drops = []
    for letter, path in paths.items():
        name, _, _, signal, supply = BAND_RESISTORS[letter]
        terminals.append((signal, "B", path[0][1], "top"))
        side = "top"
        for number, (step, following) in enumerate(zip(path, path[1:])):
            exit_side = "bottom" if side == "top" else "top"
            net = f"{name}.{number}"
            if step[0] == following[0]:
                joins[(step[0], exit_side)].add(net, (centre[step[1]], (step, exit_side)),
                                                (centre[following[1]], (following, exit_side)))
                side = exit_side
            else:
                assert exit_side == "bottom" and step[1] == following[1], (letter, step)
                drops.append((net, step[1]))
                side = "top"
        last = path[-1]
        terminals.append((supply, last[0], last[1], "bottom" if side == "top" else "top"))
    for row, pattern in rows.items():
        for k, letter in enumerate(pattern):
            if letter in BAND_DUMMIES:
                terminals += [(BAND_DUMMIES[letter], row, k, side) for side in ("bottom", "top")]

    # heights, bottom to top
    y = joins[("A", "bottom")].pack(below.top)
    row_y = {"A": snap(y + BAND_MARGIN)}
    joins[("A", "top")].pack(snap(row_y["A"] + tallest + BAND_MARGIN))
    middle = plan.channel(joins[("A", "top")].top, ["VSS", "VDD"])
    y = joins[("B", "bottom")].pack(middle.top)
    row_y["B"] = snap(y + BAND_MARGIN)
    joins[("B", "top")].pack(snap(row_y["B"] + tallest + BAND_MARGIN))
    above = plan.channel(joins[("B", "top")].top, above_nets)

    # segments
    bottoms = {}
    for row, pattern in rows.items():
        for k, letter in enumerate(pattern):
            length = lengths[(row, k)]
            bottoms[(row, k)] = snap(row_y[row] + (tallest - length) / 2)
            device = kit.pcell(layout, "rppd", w=f"{width[letter]:g}u", l=f"{length:.3f}u", b="0")
            kit.place(cell, device, lefts[k], bottoms[(row, k)])

    def head(end):
        step, side = end
        if side == "bottom":
            return snap(bottoms[step] - HEAD)
        return snap(bottoms[step] + lengths[step] + HEAD)

    for region in joins.values():
        region.draw(head)
    for net, k in drops:
        low, high = head((("A", k), "top")), head((("B", k), "bottom"))
        plan.wiring.via(net, centre[k], low, "Metal1", "Metal2")
        plan.wiring.via(net, centre[k], high, "Metal1", "Metal2")
        plan.wiring.rect("Metal2", net, centre[k] - 0.15, low - 0.15, centre[k] + 0.15, high + 0.15)
    channels = {("A", "bottom"): below, ("A", "top"): middle, ("B", "bottom"): middle, ("B", "top"): above}
    for net, row, k, side in terminals:
        channels[(row, side)].reach(net, centre[k], head(((row, k), side)))

    # The VDD-side segments sit on N-well fingers, joined by a spine under the middle channel,
    # so that their bodies stay on VDD as in the schematic.
    spine = (snap(middle.bottom + 0.3), snap(middle.top - 0.3))
    fingers = []
    for row, pattern in rows.items():
        for k, letter in enumerate(pattern):
            if letter in BAND_RESISTORS and BAND_RESISTORS[letter][4] == "VDD":
                low, high = ((snap(row_y["A"] - BAND_MARGIN), spine[1]) if row == "A"
                             else (spine[0], snap(row_y["B"] + tallest + BAND_MARGIN)))
                x1, x2 = snap(lefts[k] - BAND_GAP / 2), snap(lefts[k] + width[letter] + BAND_GAP / 2)
                kit.rect(cell, "NWell", x1, low, x2, high)
                fingers += [x1, x2]
    kit.rect(cell, "NWell", min(fingers), spine[0], max(fingers), spine[1])
    stubs = [box for layer, _, box in plan.wiring.shapes
             if layer == "Metal2" and box.bottom <= middle.centre["VDD"] <= box.top]
    last = -1e9
    for x in centre:
        clear = all(abs(box.center().x - x) > 0.8 for box in stubs)
        if clear and min(fingers) + 1.0 < x < max(fingers) - 1.0 and x - last >= 12.0:
            plan.tie(middle, "VDD", x)
            last = x
    return above


def draw(layout):
    cell = layout.create_cell("cdta1")
    plan = Floorplan(cell)
    pins = {}

    # fold sinks and bias diodes
    south = plan.channel(0.0, ["VSS"])
    sink_a = plan.row(south, 12.0, ["IB", "ca", "cb", "vbns", "VSS"])
    sink_b = plan.row(sink_a.above, 12.0, ["ca", "cb", "vbns", "IB", "pref", "VSS"])
    plan.mos(sink_a, "nmosHV", 24, 12, 2, "VSS", "IB", "IB")
    plan.mos(sink_b, "nmosHV", 24, 12, 2, "VSS", "pref", "IB")
    for index in range(5):
        first, second = ("ca", "cb") if index % 2 == 0 else ("cb", "ca")
        plan.mos(sink_a, "nmosHV", 28.8, 12, 3, "VSS", first, "vbns")
        plan.mos(sink_b, "nmosHV", 28.8, 12, 3, "VSS", second, "vbns")

    # sink replica and bias currents
    replica = plan.row(sink_b.above, 12.0, [
        "rs", "vbns", "rt", "IB", "tp", "vbpc", "tn", "vbt", "vbpk", "VSS"])
    plan.mos(replica, "nmosHV", 76.8, 12, 8, "VSS", "rs", "vbns")
    plan.mos(replica, "nmosHV", 38.4, 12, 4, "VSS", "rt", "IB")
    plan.mos(replica, "nmosHV", 12, 12, 1, "VSS", "vbpc", "IB")

    # vbt mirror: amplifier tails and the vbpk source
    plan.mos(replica, "nmosHV", 20, 2, 2, "VSS", "tn", "vbt")
    plan.mos(replica, "nmosHV", 40, 2, 4, "VSS", "tp", "vbt")
    plan.mos(replica, "nmosHV", 40, 2, 4, "VSS", "vbt", "vbt")
    plan.mos(replica, "nmosHV", 40, 2, 4, "VSS", "tp", "vbt")
    plan.mos(replica, "nmosHV", 32, 2, 4, "VSS", "vbpk", "vbt")

    # transconductor tail
    tail = plan.row(replica.above, 9.6, ["tail", "IB", "VSS", "VDD"])
    plan.mos(tail, "nmosHV", 144, 12, 15, "VSS", "tail", "IB")

    # degeneration of the vbnd, vbpz and n1 mirror families
    band_top = mirror_band(plan, tail.above, [
        "sp1", "sb8", "sb9", "sn1", "snd", "snz", "szt", "sb10", "VDD"])

    # vbpz mirror, z source in the middle
    vbpz = plan.row(band_top, 12.0, ["vbpz", "czt", "VSS", "sp1", "sb8", "sb9"])
    for unit in "BBZBBZBB":
        source, drain = ("szt", "czt") if unit == "Z" else ("sb10", "vbpz")
        plan.mos(vbpz, "pmosHV", 24, 12, 2, source, drain, "vbpz")

    # vbnd mirror family, two interleaved rows of 12u/12u units
    units = {"9": ("sb9", "vbpz"), "8": ("sb8", "vbnd"), "P": ("sp1", "P"), "N": ("sn1", "N")}
    family_f = plan.row(vbpz.above, 12.0, [
        "P", "vbnd", "vbpz", "VSS", "sp1", "sb8", "sb9", "sn1"])
    family_e = plan.row(family_f.above, 12.0, [
        "P", "vbnd", "vbpz", "N", "VSS", "ca", "cb", "sa", "sb", "tail", "rs", "rt", "tp",
        "tn", "sn", "sb4"])
    for row, pattern in ((family_f, "989P989P989"), (family_e, "9P989PN989P9")):
        for unit in pattern:
            source, drain = units[unit]
            plan.mos(row, "nmosHV", 12, 12, 1, source, drain, "vbnd")

    # small NMOS: n1 and p1 amplifiers, input pair and fold cascodes at the east end
    small_n = plan.row(family_e.above, 10.0, [
        "VSS", "tail", "fa", "fb", "zg", "vzr", "VREF", "sp", "sn", "X1A", "X1B", "vbnc", "vbns", "dp", "gp",
        "z", "dn", "gn", "nd", "cnz", "pref", "vbnd", "vbpc", "vbpk", "vbt"])
    plan.mos(small_n, "nmosHV", 2, 1, 1, "N", "nd", "gn")
    # sense resistors feed gates only, so their heads carry no DC error
    plan.resistor(small_n, "rppd", 0.5, 19.19, 2, "N", "sn", heads=False)
    small_n.x += 1.0
    for unit in "ABBA":
        drain, gate = ("dn", "VREF") if unit == "A" else ("gn", "sn")
        plan.mos(small_n, "nmosHV", 2, 1, 1, "tn", drain, gate)
    plan.mos(small_n, "nmosHV", 2, 1, 1, "sb4", "vbnc", "vbnc")
    plan.mos(small_n, "nmosHV", 9.6, 1, 4, "rs", "vbns", "vbnc")
    plan.mos(small_n, "nmosHV", 16, 1, 2, "rt", "vbns", "vbnc")
    for unit in "ABBA":
        drain, gate = ("dp", "VREF") if unit == "A" else ("gp", "sp")
        plan.mos(small_n, "nmosHV", 7.5, 1.5, 1, "tp", drain, gate)
    small_n.x += 1.0
    plan.resistor(small_n, "rppd", 0.5, 1.67, 1, "P", "sp")
    small_n.x += 1.0
    plan.mos(small_n, "nmosHV", 10, 1, 1, "P", "z", "gp")
    plan.resistor(small_n, "rppd", 0.5, 19.19, 2, "z", "zg", flip=True, heads=False)
    small_n.x = FOLD
    for unit in "ABBA":
        source, drain, gate = ("sa", "fa", "zg") if unit == "A" else ("sb", "fb", "vzr")
        plan.mos(small_n, "nmosHV", 10, 1, 1, source, drain, gate)
    small_n.x += 1.0
    plan.resistor(small_n, "rppd", 0.5, 3.62, 1, "sa", "tail")
    plan.resistor(small_n, "rppd", 0.5, 3.62, 1, "sb", "tail")
    small_n.x += 1.0
    cascodes = small_n.x
    for unit in "ABBA":
        source, drain = ("ca", "X1A") if unit == "A" else ("cb", "X1B")
        plan.mos(small_n, "nmosHV", 9, 1, 1, source, drain, "vbnc")

    # small PMOS: mirror loads, bias diodes, z sources, fold cascodes over the NMOS ones
    small_p = plan.row(small_n.above, 10.0, [
        "vbpc", "dp", "dn", "nd", "snd", "snz", "cnz", "vbpk", "VDD", "czt", "spref", "sb6",
        "sbnc", "sb16", "sb7", "sb14", "pref", "fa", "fb", "rc"])
    small_p.x += 0.5
    plan.mos(small_p, "pmosHV", 2, 2, 1, "dn", "VDD", "dn")
    plan.mos(small_p, "pmosHV", 2, 2, 1, "gn", "VDD", "dn")
    plan.mos(small_p, "pmosHV", 16, 4, 2, "nd", "snd", "nd")
    plan.mos(small_p, "pmosHV", 16, 4, 2, "cnz", "snz", "nd")
    # the stubs from here on clear those of the small NMOS row in the channel between
    small_p.x += 1.75
    plan.mos(small_p, "pmosHV", 1.2, 4, 1, "vbpk", "sb14", "vbpk")
    plan.mos(small_p, "pmosHV", 4, 2, 1, "vbnd", "sb7", "pref")
    plan.mos(small_p, "pmosHV", 4, 2, 1, "vbnc", "sbnc", "pref")
    plan.mos(small_p, "pmosHV", 4, 2, 1, "vbt", "sb16", "pref")
    plan.mos(small_p, "pmosHV", 8, 2, 1, "pref", "spref", "pref")
    plan.mos(small_p, "pmosHV", 2, 1, 1, "vbpc", "sb6", "vbpc")
    plan.mos(small_p, "pmosHV", 4, 2, 1, "dp", "VDD", "dp")
    plan.mos(small_p, "pmosHV", 4, 2, 1, "gp", "VDD", "dp")
    plan.mos(small_p, "pmosHV", 2, 1, 1, "z", "cnz", "vbpk")
    plan.mos(small_p, "pmosHV", 8, 1, 1, "z", "czt", "vbpk")
    plan.mos(small_p, "pmosHV", 16, 1, 4, "vbns", "rc", "vbpc", x=176.0)  # under MR1
    small_p.x = cascodes
    for unit in "ABBA":
        drain, source = ("X1A", "fa") if unit == "A" else ("X1B", "fb")
        plan.mos(small_p, "pmosHV", 10, 1, 1, drain, source, "vbpc")

    # fold sources and their replica, interleaved ABBA
    fold = plan.row(small_p.above, 8.0, [
        "pref", "sfa", "sfb", "sr1", "VDD", "spref", "sb6", "sbnc", "sb16", "sb7", "sb14",
        "z", "sb4", "gp", "cp", "gn", "cn", "vzr", "VSS"])
    fold.x += 1.0
    for unit in "ABBAABBAAB":
        drain, source = ("fa", "sfa") if unit == "A" else ("fb", "sfb")
        plan.mos(fold, "pmosHV", 24, 4, 3, drain, source, "pref")
    plan.mos(fold, "pmosHV", 64, 4, 8, "rc", "sr1", "pref")

    # 0.5 um resistors from VDD, in the N-well
    narrow = plan.row(fold.above, 48.64, [])
    plan.resistor(narrow, "rppd", 0.5, 48.38, 2, "VDD", "spref")
    plan.resistor(narrow, "rppd", 0.5, 291.65, 6, "VDD", "sb6")
    plan.resistor(narrow, "rppd", 0.5, 97.04, 2, "VDD", "sbnc")
    plan.resistor(narrow, "rppd", 0.5, 97.04, 2, "VDD", "sb16")
    plan.resistor(narrow, "rppd", 0.5, 97.04, 2, "VDD", "sb7")
    plan.resistor(narrow, "rppd", 0.5, 243, 6, "VDD", "sb14")

    # fold source resistors, ABBA, RT3 outside
    half = snap((37.91 - rppd.head_length(3e-6) * 1e6) / 2)
    x = narrow.x
    segment = kit.pcell(layout, "rppd", w="3u", l=f"{half:.3f}u", b="0")
    centres = [snap(x + position * WIDE_PITCH + 1.5) for position in range(4)]
    for position, net in enumerate(("VDD", "VDD", "sfb", "sfa")):
        kit.place(cell, segment, snap(x + position * WIDE_PITCH), narrow.y)
        narrow.below.reach(net, centres[position], narrow.y - HEAD)

    # RT3 and RT4 halves joined alike: four vias a head and 2 um Metal2, RT3 over RT4
    head = snap(narrow.y + half + HEAD)
    for net, first, second, level in (("rt4", 1, 2, 0.0), ("rt3", 0, 3, 3.0)):
        for position in (first, second):
            plan.wiring.via(net, centres[position], head, "Metal1", "Metal2", columns=4)
            plan.wiring.rect("Metal2", net, centres[position] - 1.0, head - 0.3,
                             centres[position] + 1.0, head + level + 1.7)
        plan.wiring.rect("Metal2", net, centres[first] - 1.0, head + level - 0.3,
                         centres[second] + 1.0, head + level + 1.7)
    narrow.x = snap(x + 3 * WIDE_PITCH + 3 + RESISTOR_GAP)
    plan.resistor(narrow, "rppd", 3, 71.3, 2, "VDD", "sr1")
    narrow_well = narrow.x

    # z capacitors, split between the rails
    narrow.x += 3.0
    plan.capacitor(narrow, 11.67, "z", "VSS")
    plan.capacitor(narrow, 11.67, "z", "VDD")

    # 0.5 um resistors over the substrate, and the VDD/2 divider
    plan.resistor(narrow, "rppd", 0.5, 170, 4, "sb4", "VSS")
    plan.resistor(narrow, "rppd", 0.5, 291.65, 6, "gp", "cp")
    plan.resistor(narrow, "rppd", 0.5, 58.11, 2, "gn", "cn")
    plan.resistor(narrow, "rhigh", 0.5, 169.01, 4, "VDD", "vzr")
    plan.resistor(narrow, "rhigh", 0.5, 169.01, 4, "vzr", "VSS")

    # loop zero capacitors
    narrow.x += 2.0
    plan.capacitor(narrow, 31.6, "cp", "VSS")
    plan.capacitor(narrow, 31.6, "cn", "VSS")

    # N-wells: the vbpz mirror, the PMOS rows with their VDD resistors
    kit.rect(cell, "NWell", LEFT - 2, band_top.centre["VDD"] - 1.5, vbpz.x + 1.0, vbpz.y + 12.62)
    kit.rect(cell, "NWell", LEFT - 2, small_p.y - 0.62, max(small_p.x, fold.x) + 1.0, fold.y + 8.62)
    kit.rect(cell, "NWell", LEFT - 2, fold.y + 8.0, narrow_well + 1.0, narrow.y + 50.0)

    # substrate and well taps
    plan.ties(south, "VSS", [sink_a])
    plan.ties(sink_a.above, "VSS", [sink_a])
    plan.ties(sink_b.above, "VSS", [sink_b, replica], step=4.0)
    plan.ties(replica.above, "VSS", [replica], step=4.0)
    plan.ties(tail.above, "VSS", [tail])
    plan.ties(band_top, "VDD", [vbpz])
    plan.ties(vbpz.above, "VSS", [family_f])
    plan.ties(family_f.above, "VSS", [family_f])
    plan.ties(family_e.above, "VSS", [family_e, small_n])
    plan.ties(small_n.above, "VSS", [small_n])
    plan.ties(small_p.above, "VDD", [fold, small_p])
    plan.ties(fold.above, "VDD", [fold], stop=narrow_well - 2.0)

    # supplies on the west edge
    for net, (left, right) in (("VSS", VSS_TRUNK), ("VDD", VDD_TRUNK)):
        channels = [channel for channel in plan.channels if net in channel.centre]
        plan.trunk(net, (left + right) / 2, channels, width=right - left, columns=5)

    # Metal4 trunks, each letter standing for the channel above a row
    above = {name: row.above for name, row in (
        ("A", sink_a), ("B", sink_b), ("D", replica), ("C", tail), ("G", vbpz),
        ("F", family_f), ("E", family_e), ("J", small_n), ("I", small_p), ("H", fold))}
    above["R"] = band_top
    trunks = [
        ("IB", 11.5, "ABDC"), ("dn", 18.0, "JI"), ("sn", 22.0, "EJ"), ("nd", 25.0, "JI"),
        ("gn", 27.0, "JH"), ("vbpz", 28.0, "GFE"), ("snd", 31.0, "RI"), ("tn", 33.0, "DE"),
        ("cnz", 36.0, "JI"), ("rs", 45.0, "DE"), ("snz", 46.0, "RI"), ("vbpk", 48.5, "DJI"),
        ("spref", 51.0, "IH"), ("sb14", 53.0, "IH"), ("rt", 54.0, "DE"), ("sb6", 56.0, "IH"),
        ("vbnd", 57.0, "FEJ"), ("sb7", 59.0, "IH"), ("tp", 60.0, "DE"), ("sbnc", 61.0, "IH"),
        ("pref", 65.0, "BJIH"), ("vbpc", 71.5, "DJI"), ("dp", 76.5, "JI"), ("gp", 84.5, "JH"),
        ("czt", 90.5, "GI"), ("z", 95.5, "JH"), ("vbns", 114.5, "ABDJ"), ("sb4", 122.0, "EH"),
        ("sn1", 138.0, "RF"), ("P", 149.0, "FE"), ("sp1", 161.5, "RGF"),
        ("vzr", 164.0, "JH"), ("sb8", 198.0, "RGF"), ("fa", 205.0, "JI"), ("fb", 210.0, "JI"),
        ("sb9", 212.5, "RGF"), ("tail", 221.5, "CEJ"), ("cb", 233.0, "ABE"), ("ca", 238.0, "ABE"),
        ("vbt", 40.0, "DJ"), ("sb16", 63.0, "IH"),
    ]
    for net, x, rows in trunks:
        plan.trunk(net, x, [above[name] for name in rows])

    # ports: P, X1A and VREF east, the rest west
    east = snap(cell.dbbox().right + 0.5)
    for net, channel, side in (("VSS", south, "west"), ("VDD", band_top, "west"),
                               ("IB", sink_a.above, "west"), ("N", family_e.above, "west"),
                               ("X1B", small_n.above, "west"), ("P", family_e.above, "east"),
                               ("X1A", small_n.above, "east"), ("VREF", small_n.above, "east")):
        size = 2.5 if net in SUPPLIES else 1.2
        half = 1.0 if net in SUPPLIES else 0.5
        y = channel.centre[net]
        x1, x2 = (0.0, size) if side == "west" else (east - size, east)
        channel.extend(net, x1 + 0.15 if side == "west" else x2 - 0.15)
        pins[net] = ("Metal3", plan.wiring.rect("Metal3", net, x1, y - half, x2, y + half))
    for net, channel in (("z", small_n.above), ("zg", small_n.above), ("sp", small_n.above),
                         ("sn", small_n.above)):
        pins[net] = ("Metal3", channel.box(net))
    for channel in plan.channels:
        channel.finish()
    plan.wiring.check()
    return cell, pins


if __name__ == "__main__":
    target = kit.new_layout()
    top, ports = draw(target)
    for name, (layer_name, box) in ports.items():
        kit.label(top, name, layer_name, box.left, box.bottom, box.right, box.top)
    target.write(globals().get("out", "cdta1.gds"))
