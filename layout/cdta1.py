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
    replica = plan.row(sink_b.above, 12.0, ["rs", "vbns", "rt", "IB", "tp", "vbpc", "tn", "VSS"])
    plan.mos(replica, "nmosHV", 76.8, 12, 8, "VSS", "rs", "vbns")
    plan.mos(replica, "nmosHV", 38.4, 12, 4, "VSS", "rt", "IB")
    plan.mos(replica, "nmosHV", 24, 12, 2, "VSS", "tp", "IB")
    plan.mos(replica, "nmosHV", 12, 12, 1, "VSS", "vbpc", "IB")
    plan.mos(replica, "nmosHV", 6, 12, 1, "VSS", "tn", "IB")

    # transconductor tail
    tail = plan.row(replica.above, 9.6, ["tail", "IB", "VSS", "VDD"])
    plan.mos(tail, "nmosHV", 144, 12, 15, "VSS", "tail", "IB")

    # 3 um degeneration resistors of the vbnd and vbpz mirrors
    wide = plan.row(tail.above, 75.31, ["sp1", "sb8", "sb9", "szt", "sb10", "VDD"])
    plan.resistor(wide, "rppd", 3, 476.78, 7, "VDD", "sb10")
    plan.resistor(wide, "rppd", 3, 1430.86, 19, "VDD", "szt")
    wide_well = wide.x
    wide.x += 3.0
    plan.resistor(wide, "rppd", 3, 1259.12, 17, "VSS", "sp1")
    plan.resistor(wide, "rppd", 3, 1259.12, 17, "VSS", "sb8")
    plan.resistor(wide, "rppd", 3, 524.49, 7, "VSS", "sb9")

    # vbpz mirror, z source in the middle
    vbpz = plan.row(wide.above, 12.0, ["vbpz", "czt", "VSS", "sp1", "sb8", "sb9", "sb13"])
    for unit in "BBZBBZBB":
        source, drain = ("szt", "czt") if unit == "Z" else ("sb10", "vbpz")
        plan.mos(vbpz, "pmosHV", 24, 12, 2, source, drain, "vbpz")

    # vbnd mirror family, two interleaved rows of 12u/12u units
    units = {"9": ("sb9", "vbpz"), "8": ("sb8", "vbnd"), "P": ("sp1", "P"),
             "K": ("sb13", "vbpk"), "N": ("sn1", "N")}
    family_f = plan.row(vbpz.above, 12.0, [
        "P", "vbnd", "vbpz", "vbpk", "VSS", "sp1", "sb8", "sb9", "sb13", "sn1"])
    family_e = plan.row(family_f.above, 12.0, [
        "P", "vbnd", "vbpz", "vbpk", "N", "VSS", "ca", "cb", "sa", "sb", "tail", "rs", "rt", "tp",
        "tn", "sn", "sb4"])
    for row, pattern in ((family_f, "989PK98P9KP989"), (family_e, "9K9P9N89PK989")):
        for unit in pattern:
            source, drain = units[unit]
            plan.mos(row, "nmosHV", 12, 12, 1, source, drain, "vbnd")

    # small NMOS: n1 and p1 amplifiers, input pair and fold cascodes at the east end
    small_n = plan.row(family_e.above, 10.0, [
        "VSS", "tail", "fa", "fb", "zg", "vzr", "VREF", "sp", "sn", "X1A", "X1B", "vbnc", "vbns", "dp", "gp",
        "z", "dn", "gn", "nd", "cnz", "pref", "vbnd", "vbpc", "vbpk"])
    plan.mos(small_n, "nmosHV", 2, 1, 1, "N", "nd", "gn")
    # sense resistors feed gates only, so their heads carry no DC error
    plan.resistor(small_n, "rppd", 0.5, 19.19, 2, "N", "sn", heads=False)
    small_n.x += 1.0
    for unit in "ABBA":
        drain, gate = ("dn", "VREF") if unit == "A" else ("gn", "sn")
        plan.mos(small_n, "nmosHV", 2, 1, 1, "tn", drain, gate)
    plan.mos(small_n, "nmosHV", 2, 1, 1, "sb4", "vbnc", "vbnc")
    plan.mos(small_n, "nmosHV", 9.6, 1, 4, "rs", "vbns", "vbnc")
    plan.mos(small_n, "nmosHV", 40, 1, 4, "rt", "vbns", "vbnc")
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
        "sbnc", "sb7", "sb14", "pref", "fa", "fb", "rc"])
    small_p.x += 0.5
    plan.mos(small_p, "pmosHV", 2, 2, 1, "dn", "VDD", "dn")
    plan.mos(small_p, "pmosHV", 2, 2, 1, "gn", "VDD", "dn")
    plan.mos(small_p, "pmosHV", 8, 8, 1, "nd", "snd", "nd")
    plan.mos(small_p, "pmosHV", 8, 8, 1, "cnz", "snz", "nd")
    plan.mos(small_p, "pmosHV", 1.2, 4, 1, "vbpk", "sb14", "vbpk")
    plan.mos(small_p, "pmosHV", 4, 2, 1, "vbnd", "sb7", "pref")
    plan.mos(small_p, "pmosHV", 4, 2, 1, "vbnc", "sbnc", "pref")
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
        "pref", "sfa", "sfb", "sr1", "VDD", "spref", "sb6", "sbnc", "sb7", "sb14", "snd", "snz",
        "z", "sb4", "sb13", "gp", "cp", "gn", "cn", "sn1", "vzr", "VSS"])
    fold.x += 1.0
    for unit in "ABBAABBAAB":
        drain, source = ("fa", "sfa") if unit == "A" else ("fb", "sfb")
        plan.mos(fold, "pmosHV", 24, 4, 3, drain, source, "pref")
    plan.mos(fold, "pmosHV", 64, 4, 8, "rc", "sr1", "pref")

    # 0.5 um resistors from VDD, in the N-well
    narrow = plan.row(fold.above, 48.64, [])
    plan.resistor(narrow, "rppd", 0.5, 972.8, 20, "VDD", "snd")
    plan.resistor(narrow, "rppd", 0.5, 972.8, 20, "VDD", "snz")
    plan.resistor(narrow, "rppd", 0.5, 48.38, 2, "VDD", "spref")
    plan.resistor(narrow, "rppd", 0.5, 291.65, 6, "VDD", "sb6")
    plan.resistor(narrow, "rppd", 0.5, 97.04, 2, "VDD", "sbnc")
    plan.resistor(narrow, "rppd", 0.5, 97.04, 2, "VDD", "sb7")
    plan.resistor(narrow, "rppd", 0.5, 243, 6, "VDD", "sb14")

    # fold source resistors, ABBA
    half = snap((37.91 - rppd.head_length(3e-6) * 1e6) / 2)
    x = narrow.x
    inner = kit.pcell(layout, "rppd", w="3u", l=f"{half:.3f}u", b="0", NumberOfSegments=2,
                      SegmentSpacing=f"{WIDE_PITCH:g}u")
    outer = kit.pcell(layout, "rppd", w="3u", l=f"{half:.3f}u", b="0")
    kit.place(cell, inner, snap(x + WIDE_PITCH), narrow.y)
    # RT3 is the outer pair of halves, joined in Metal2 over the link of RT4
    for position, net in ((0, "VDD"), (3, "sfa")):
        centre = snap(x + position * WIDE_PITCH + 1.5)
        kit.place(cell, outer, snap(x + position * WIDE_PITCH), narrow.y)
        narrow.below.reach(net, centre, narrow.y - HEAD)
        plan.wiring.via("rt3", centre, narrow.y + half + HEAD, "Metal1", "Metal2")
    plan.wiring.rect("Metal2", "rt3", x + 1.35, narrow.y + half + 0.18,
                    x + 3 * WIDE_PITCH + 1.65, narrow.y + half + 0.38)
    for position, net in ((1, "VDD"), (2, "sfb")):
        narrow.below.reach(net, snap(x + position * WIDE_PITCH + 1.5), narrow.y - HEAD)
    narrow.x = snap(x + 3 * WIDE_PITCH + 3 + RESISTOR_GAP)
    plan.resistor(narrow, "rppd", 3, 71.3, 2, "VDD", "sr1")
    narrow_well = narrow.x

    # z capacitors, split between the rails
    narrow.x += 3.0
    plan.capacitor(narrow, 11.67, "z", "VSS")
    plan.capacitor(narrow, 11.67, "z", "VDD")

    # 0.5 um resistors over the substrate, and the VDD/2 divider
    plan.resistor(narrow, "rppd", 0.5, 116.5, 4, "sb4", "VSS")
    plan.resistor(narrow, "rppd", 0.5, 267.32, 6, "sb13", "VSS")
    plan.resistor(narrow, "rppd", 0.5, 291.65, 6, "gp", "cp")
    plan.resistor(narrow, "rppd", 0.5, 1070.11, 22, "sn1", "VSS")
    plan.resistor(narrow, "rppd", 0.5, 58.11, 2, "gn", "cn")
    plan.resistor(narrow, "rhigh", 0.5, 169.01, 4, "VDD", "vzr")
    plan.resistor(narrow, "rhigh", 0.5, 169.01, 4, "vzr", "VSS")

    # loop zero capacitors
    narrow.x += 2.0
    plan.capacitor(narrow, 31.6, "cp", "VSS")
    plan.capacitor(narrow, 31.6, "cn", "VSS")

    # N-wells: the vbpz mirror with its VDD resistors, the PMOS rows with theirs
    kit.rect(cell, "NWell", LEFT - 2, wide.y - 2.0, wide_well + 1.0, wide.above.centre["VDD"] - 1.5)
    kit.rect(cell, "NWell", LEFT - 2, wide.above.centre["VDD"] - 1.5, vbpz.x + 1.0, vbpz.y + 12.62)
    kit.rect(cell, "NWell", LEFT - 2, small_p.y - 0.62, max(small_p.x, fold.x) + 1.0, fold.y + 8.62)
    kit.rect(cell, "NWell", LEFT - 2, fold.y + 8.0, narrow_well + 1.0, narrow.y + 50.0)

    # substrate and well taps
    plan.ties(south, "VSS", [sink_a])
    plan.ties(sink_a.above, "VSS", [sink_a])
    plan.ties(sink_b.above, "VSS", [sink_b])
    plan.ties(replica.above, "VSS", [replica])
    plan.ties(tail.above, "VSS", [tail], start=wide_well + 2.0)
    plan.ties(wide.above, "VDD", [vbpz])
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
        ("A", sink_a), ("B", sink_b), ("D", replica), ("C", tail), ("R", wide), ("G", vbpz),
        ("F", family_f), ("E", family_e), ("J", small_n), ("I", small_p), ("H", fold))}
    trunks = [
        ("IB", 11.5, "ABDC"), ("dn", 18.0, "JI"), ("sn", 22.0, "EJ"), ("nd", 25.0, "JI"),
        ("gn", 27.0, "JH"), ("vbpz", 28.0, "GFE"), ("snd", 31.0, "IH"), ("tn", 33.0, "DE"),
        ("cnz", 36.0, "JI"), ("rs", 45.0, "DE"), ("snz", 46.0, "IH"), ("vbpk", 48.5, "FEJI"),
        ("spref", 51.0, "IH"), ("sb14", 53.0, "IH"), ("rt", 54.0, "DE"), ("sb6", 56.0, "IH"),
        ("vbnd", 57.0, "FEJ"), ("sb7", 59.0, "IH"), ("tp", 60.0, "DE"), ("sbnc", 61.0, "IH"),
        ("pref", 65.0, "BJIH"), ("vbpc", 71.5, "DJI"), ("dp", 76.5, "JI"), ("gp", 84.5, "JH"),
        ("czt", 90.5, "GI"), ("z", 95.5, "JH"), ("vbns", 114.5, "ABDJ"), ("sb4", 122.0, "EH"),
        ("sb13", 127.5, "GFH"), ("sn1", 138.0, "FH"), ("P", 149.0, "FE"), ("sp1", 161.5, "RGF"),
        ("vzr", 164.0, "JH"), ("sb8", 198.0, "RGF"), ("fa", 205.0, "JI"), ("fb", 210.0, "JI"),
        ("sb9", 212.5, "RGF"), ("tail", 221.5, "CEJ"), ("cb", 233.0, "ABE"), ("ca", 238.0, "ABE"),
    ]
    for net, x, rows in trunks:
        plan.trunk(net, x, [above[name] for name in rows])

    # ports: P, X1A and VREF east, the rest west
    east = snap(cell.dbbox().right + 0.5)
    for net, channel, side in (("VSS", south, "west"), ("VDD", wide.above, "west"),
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
