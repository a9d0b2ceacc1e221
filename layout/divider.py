"""Divider of mcore: R_big, the Thevenin network and its VREF replica in one rppd array."""

import importlib.util
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# Columns from west to east: d is a dummy column, b a column of three R_big
# units, Tn and Rn the wide units RTn and RRn. A d or b column holds five small
# units (dummy, three rows, dummy), a wide column a short dummy, the unit and a
# short dummy. Each Tn is point-symmetric to its Rn about the array centre, and
# the six Tn are centred there on their own as well.
COLUMNS = ("d T4 b b b R6 b b b T5 b b b R2 b b b R3 b b b R1 b b b "
           "T1 b b b T3 b b b T2 b b b R5 b b b T6 b b b R4 d").split()

# nets at the bottom and top head of each wide unit
WIDE_NETS = {
    "T1": ("top1", "VDD"), "T2": ("top1", "top2"), "T3": ("D", "top2"),
    "T4": ("D", "low1"), "T5": ("D", "low1"), "T6": ("VSS", "low1"),
    "R1": ("rtop1", "VDD"), "R2": ("rtop1", "rtop2"), "R3": ("VREF", "rtop2"),
    "R4": ("VREF", "rlow1"), "R5": ("VREF", "rlow1"), "R6": ("VSS", "rlow1"),
}
IN_NWELL = ("T1", "R1")

# Metal3 tracks below and above the array, y of the centre line
TRACKS = {
    "P": -10.0, "top1": -10.0, "rtop1": -10.0, "D": -11.5, "VREF": -13.0,
    "top2": 70.5, "rtop2": 70.5, "low1": 72.0, "rlow1": 73.5,
}
TRACK_WIDTH = 0.3

# The pitch, the centring of the wide units and their dummies are built around these
# sizes, so draw() refuses a schematic whose units have other ones.
SMALL_W, SMALL_L = 0.5, 19.19
WIDE_W, WIDE_L = 2.0, 76.225
PITCH = 20.4
GAP = 0.9
ROWS = 3

# The wide unit is centred on the three R_big rows (2.5 nm low, the grid
# allows no better). Its dummies are cut to end flush with the dummy rows.
WIDE_Y = -8.12
WIDE_DUMMY_L = 11.07
WIDE_DUMMY_Y = (-PITCH, 69.32)

# Metal1 rails of the dummy rows, also the VSS straps of the array
RAIL_BOTTOM = (-PITCH - 0.43, -PITCH - 0.13)
RAIL_LOW = (-PITCH + 19.32, -PITCH + 19.62)
RAIL_HIGH = (ROWS * PITCH - 0.43, ROWS * PITCH - 0.13)
RAIL_TOP = (ROWS * PITCH + 19.32, ROWS * PITCH + 19.62)

# ties and supply straps around the array
NWELL_BOTTOM = -21.3
TAP_MARGIN = 2.2
TAP_BOTTOM = -23.0
TAP_TOP = 83.7
NTAP_Y = 81.5
VDD_BOTTOM = 81.3


def r3(value):
    return round(value, 3)


def head(x, y, width, length, top):
    """Metal1 pad of an rppd head, body lower-left corner at (x, y)."""
    if top:
        return (x + 0.02, r3(y + length + 0.13), r3(x + width - 0.02), r3(y + length + 0.43))
    return (x + 0.02, r3(y - 0.43), r3(x + width - 0.02), r3(y - 0.13))


def level(row, top):
    """y range of the head pads of an R_big row."""
    _, y1, _, y2 = head(0, row * PITCH, SMALL_W, SMALL_L, top)
    return y1, y2


def chain():
    """R_big units from D to P as (column, row).

    Row 0 runs east as a meander, rows 1 and 2 come back west one column at a
    time, so both ends land in column 0. Even columns conduct upward.
    """
    order = [(column, 0) for column in range(33)]
    for column in range(32, -1, -1):
        order += [(column, 1), (column, 2)] if column % 2 == 0 else [(column, 2), (column, 1)]
    return order


def schematic_units():
    """Width and length of the R_big and Thevenin units in cells/divider.py, in um."""
    cells = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
    sys.path.append(cells)
    spec = importlib.util.spec_from_file_location("divider_cell", os.path.join(cells, "divider.py"))
    source = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(source)
    return [round(value * 1e6, 4) for value in (source.BIG_WIDTH, source.BIG_LENGTH,
                                                source.THEVENIN_WIDTH, source.THEVENIN_LENGTH)]


def draw(layout):
    units = schematic_units()
    if units != [SMALL_W, SMALL_L, WIDE_W, WIDE_L]:
        raise ValueError(f"cells/divider.py has units {units}, the array is drawn for "
                         f"{[SMALL_W, SMALL_L, WIDE_W, WIDE_L]}")
    cell = layout.create_cell("divider")
    small = kit.pcell(layout, "rppd", w=f"{SMALL_W}u", l=f"{SMALL_L}u", b="0")
    wide = kit.pcell(layout, "rppd", w=f"{WIDE_W}u", l=f"{WIDE_L}u", b="0")
    wide_dummy = kit.pcell(layout, "rppd", w=f"{WIDE_W}u", l=f"{WIDE_DUMMY_L}u", b="0")

    def metal(name, box):
        kit.rect(cell, name, *box)

    # column positions
    columns = []
    x = 0.0
    for token in COLUMNS:
        columns.append((token, x))
        x = r3(x + (SMALL_W if token in "bd" else WIDE_W) + GAP)
    west = columns[0][1]
    east = r3(columns[-1][1] + SMALL_W)
    big_x = [x for token, x in columns if token == "b"]
    wide_x = {token: x for token, x in columns if token[0] in "TR"}

    x_left = r3(west - TAP_MARGIN - 1.03)
    x_right = r3(east + TAP_MARGIN + 1.03)

    # dummy rows and columns
    for token, x in columns:
        if token in "bd":
            rows = [-1, ROWS] if token == "b" else range(-1, ROWS + 1)
            for row in rows:
                kit.place(cell, small, x, row * PITCH)
        else:
            for y in WIDE_DUMMY_Y:
                kit.place(cell, wide_dummy, x, y)

    # VSS rails across the array
    for y1, y2 in (RAIL_BOTTOM, RAIL_LOW, RAIL_HIGH, RAIL_TOP):
        metal("Metal1", (r3(x_left + 0.11), y1, r3(x_right - 0.11), y2))

    # edge columns strapped on their outer side
    for x, strap in ((west, (west - 0.4, west - 0.2)), (r3(east - SMALL_W), (east + 0.2, east + 0.4))):
        metal("Metal1", (strap[0], RAIL_BOTTOM[0], strap[1], RAIL_TOP[1]))
        for row in range(ROWS):
            for top in (False, True):
                _, y1, _, y2 = head(x, row * PITCH, SMALL_W, SMALL_L, top)
                metal("Metal1", (min(strap[0], x), y1, max(strap[1], x + SMALL_W - 0.02), y2))

    # wide dummies tied to the rails beside them
    for x in wide_x.values():
        low = head(x, WIDE_DUMMY_Y[0], WIDE_W, WIDE_DUMMY_L, top=True)
        high = head(x, WIDE_DUMMY_Y[1], WIDE_W, WIDE_DUMMY_L, top=False)
        metal("Metal1", (r3(x - 0.3), RAIL_BOTTOM[0], r3(x - 0.1), low[3]))
        metal("Metal1", (r3(x - 0.3), low[1], low[0], low[3]))
        metal("Metal1", (r3(x - 0.3), high[1], r3(x - 0.1), RAIL_TOP[1]))
        metal("Metal1", (r3(x - 0.3), high[1], high[0], high[3]))

    # R_big units
    for x in big_x:
        for row in range(ROWS):
            kit.place(cell, small, x, row * PITCH)

    # R_big jumpers
    crossings = set()
    order = chain()
    for (column, row), (after, after_row) in zip(order, order[1:]):
        x = big_x[column]
        if after == column:
            low_row = min(row, after_row)
            metal("Metal1", (x + 0.02, level(low_row, True)[0], x + SMALL_W - 0.02, level(low_row + 1, False)[1]))
            continue
        y1, y2 = level(row, column % 2 == 0)
        x1, x2 = sorted((x, big_x[after]))
        metal("Metal1", (x1 + 0.02, y1, r3(x2 + SMALL_W - 0.02), y2))
        for name, wx in wide_x.items():
            if x1 < wx < x2:
                crossings.add((name, y1))

    # D and P ends
    d_x = r3(big_x[0] + SMALL_W / 2)
    d_y = r3(sum(level(0, False)) / 2)
    kit.via(cell, d_x, d_y, "Metal1", "Metal2")
    metal("Metal2", (r3(d_x - 0.15), TRACKS["D"], r3(d_x + 0.15), d_y))
    kit.via(cell, d_x, TRACKS["D"], "Metal2", "Metal3")

    first_wide = wide_x[COLUMNS[1]]
    p_y1, p_y2 = level(ROWS - 1, True)
    p_y = r3((p_y1 + p_y2) / 2)
    p_via = r3(first_wide - 0.45)
    riser = r3(west - 1.2)
    metal("Metal1", (r3(first_wide - 0.6), p_y1, r3(big_x[0] + SMALL_W - 0.02), p_y2))
    crossings.add((COLUMNS[1], p_y1))
    kit.via(cell, p_via, p_y, "Metal1", "Metal2")
    metal("Metal2", (r3(riser - 0.15), r3(p_y - 0.15), p_via, r3(p_y + 0.15)))
    metal("Metal2", (r3(riser - 0.15), TRACKS["P"] - 0.15, r3(riser + 0.15), r3(p_y + 0.15)))
    kit.via(cell, riser, TRACKS["P"], "Metal2", "Metal3")

    # Unconnected Metal1 pieces fill every R_big head level over every wide
    # unit, so each RTn sees the same metal as its RRn.
    for name, x in wide_x.items():
        for row in range(ROWS):
            for top in (False, True):
                y1, y2 = level(row, top)
                if (name, y1) not in crossings:
                    metal("Metal1", (r3(x - 0.3), y1, r3(x + WIDE_W + 0.3), y2))

    # wide units and their stubs to the tracks
    ends = {}
    for name, x in wide_x.items():
        kit.place(cell, wide, x, WIDE_Y)
        centre = r3(x + WIDE_W / 2)
        for net, top in zip(WIDE_NETS[name], (False, True)):
            _, y1, _, y2 = head(x, WIDE_Y, WIDE_W, WIDE_L, top)
            y = r3((y1 + y2) / 2)
            kit.via(cell, centre, y, "Metal1", "Metal2", columns=4)
            if net == "VSS":
                target = r3(sum(RAIL_BOTTOM) / 2)
                kit.via(cell, centre, target, "Metal1", "Metal2")
            elif net == "VDD":
                target = r3(NTAP_Y + 0.5)
            else:
                target = TRACKS[net]
                kit.via(cell, centre, target, "Metal2", "Metal3")
                ends.setdefault(net, []).append(centre)
            metal("Metal2", (r3(centre - 0.15), min(y, target), r3(centre + 0.15), max(y, target)))

    # Metal3 tracks, with D, P and VREF out to the west edge
    ends["D"] += [d_x, x_left]
    ends["VREF"].append(x_left)
    ends["P"] = [riser, x_left]
    half = TRACK_WIDTH / 2
    for net, xs in ends.items():
        y = TRACKS[net]
        metal("Metal3", (max(x_left, r3(min(xs) - half)), r3(y - half), r3(max(xs) + half), r3(y + half)))

    # N-well under RT1 and RR1, tied at its top end
    for name in IN_NWELL:
        x = wide_x[name]
        centre = r3(x + WIDE_W / 2)
        metal("NWell", (r3(x - 0.45), NWELL_BOTTOM, r3(x + WIDE_W + 0.45), r3(NTAP_Y + 1.5)))
        kit.place(cell, kit.pcell(layout, "ntap1", w="1u", l="1u"), r3(centre - 0.5), NTAP_Y)
        kit.via(cell, centre, r3(NTAP_Y + 0.5), "Metal1", "Metal3", columns=2, rows=2)

    # substrate ring
    span = r3(x_right - x_left - 0.06)
    side = r3(TAP_TOP - TAP_BOTTOM - 1.6)
    for y in (TAP_BOTTOM, TAP_TOP):
        kit.place(cell, kit.pcell(layout, "ptap1", w=f"{span}u", l="1u"), r3(x_left + 0.03), y)
    for x in (r3(x_left + 0.03), r3(x_right - 1.03)):
        kit.place(cell, kit.pcell(layout, "ptap1", w="1u", l=f"{side}u"), x, r3(TAP_BOTTOM + 1.3))
        metal("Metal1", (r3(x + 0.08), r3(TAP_BOTTOM + 0.5), r3(x + 0.92), r3(TAP_TOP + 0.5)))
        # pSD over the corner gaps, which would otherwise be a notch
        metal("pSD", (r3(x - 0.03), TAP_BOTTOM, r3(x + 1.03), r3(TAP_TOP + 1.0)))

    # supply straps on Metal3, VSS tapped along the bottom ring
    y_bottom = r3(TAP_BOTTOM - 0.03)
    y_top = r3(TAP_TOP + 1.03)
    vss = (x_left, y_bottom, x_right, r3(y_bottom + 2.0))
    vdd = (x_left, VDD_BOTTOM, x_right, y_top)
    metal("Metal3", vss)
    metal("Metal3", vdd)
    steps = int((x_right - x_left - 2) // 8)
    for i in range(steps + 1):
        kit.via(cell, r3(x_left + 1 + i * 8), r3(TAP_BOTTOM + 0.5), "Metal1", "Metal3", columns=2, rows=2)

    pins = {"VSS": vss, "VDD": vdd}
    for net in ("P", "D", "VREF"):
        y = TRACKS[net]
        pins[net] = (x_left, r3(y - 0.5), r3(x_left + 1.0), r3(y + 0.5))
        metal("Metal3", pins[net])
    return cell, {net: ("Metal3", pya.DBox(*box)) for net, box in pins.items()}


if __name__ == "__main__":
    layout = kit.new_layout()
    divider, pins = draw(layout)
    for net, (layer_name, box) in pins.items():
        kit.label(divider, net, layer_name, box.left, box.bottom, box.right, box.top)
    layout.write(globals().get("out", "divider.gds"))
