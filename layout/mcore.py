"""mcore: cdta1, the divider array and C, placed and wired."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import cdta1  # noqa: E402
import divider  # noqa: E402

out = globals().get("out", "build/layout/mcore.gds")

CAP_SIZE = 40.8
CAP_PITCH = 44.0


def capacitor(layout):
    """C as a 2 x 2 quad of 2.5 pF plates, so each plate sees the same neighbours."""
    cell = layout.create_cell("cbank")
    plate = kit.pcell(layout, "cmim", w=f"{CAP_SIZE}u", l=f"{CAP_SIZE}u")
    for column in range(2):
        for row in range(2):
            kit.place(cell, plate, column * CAP_PITCH, row * CAP_PITCH)

    # bottom plates (OUT) on Metal5, top plates (p1) on TopMetal1
    for y in (15.4, CAP_PITCH + 15.4):
        kit.rect(cell, "Metal5", CAP_SIZE, y, CAP_PITCH, y + 10)
        kit.rect(cell, "TopMetal1", CAP_SIZE - 0.3, y, CAP_PITCH + 0.3, y + 10)
    kit.rect(cell, "Metal5", 15.4, CAP_SIZE, 25.4, CAP_PITCH)
    kit.rect(cell, "TopMetal1", 15.4, CAP_SIZE - 0.3, 25.4, CAP_PITCH + 0.3)
    return cell


def snap(value):
    return round(round(value / kit.GRID) * kit.GRID, 3)


def moved(pin, dx, dy):
    layer_name, box = pin
    return layer_name, box.moved(dx, dy)


def centre_y(pin):
    return snap(pin[1].center().y)


class Wires:
    """Top-level wiring, kept outside the blocks' boxes."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer_name, x1, y1, x2, y2):
        return kit.rect(self.cell, layer_name, snap(min(x1, x2)), snap(min(y1, y2)),
                        snap(max(x1, x2)), snap(max(y1, y2)))

    def horizontal(self, layer_name, y, x1, x2, width):
        return self.rect(layer_name, x1, y - width / 2, x2, y + width / 2)

    def vertical(self, layer_name, x, y1, y2, width):
        return self.rect(layer_name, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, bottom, top, count=1):
        kit.via(self.cell, snap(x), snap(y), bottom, top, columns=count, rows=count)


def main():
    layout = kit.new_layout()
    top = layout.create_cell("mcore")
    wires = Wires(top)

    # blocks
    amp, amp_pins = cdta1.draw(layout)
    kit.place(top, amp, 0, 0)
    amp_box = amp.dbbox()

    # the divider east of cdta1, its pin group between P and VREF, across a channel
    div, div_pins = divider.draw(layout)
    div_box = div.dbbox()
    div_x = snap(amp_box.right + CHANNEL - div_box.left)
    level = (centre_y(amp_pins["P"]) + centre_y(amp_pins["VREF"])) / 2
    div_y = snap(level - centre_y(div_pins["D"]))
    kit.place(top, div, div_x, div_y)
    div_pins = {net: moved(pin, div_x, div_y) for net, pin in div_pins.items()}
    div_box = div_box.moved(div_x, div_y)

    # C under the divider, its p1 tab towards the channel
    bank = capacitor(layout)
    track = {net: snap(amp_box.right + (index + 1) * TRACK_PITCH)
             for index, net in enumerate(("p1", "d", "vref"))}
    bank_x = snap(amp_box.right + CHANNEL + 0.6)
    bank_y = snap(div_box.bottom - BANK_CLEARANCE - CAP_PITCH - CAP_SIZE)
    kit.place(top, bank, bank_x, bank_y)

    # p1, d and vref: Metal3 from each pin to its Metal4 track in the channel
    ends = {
        "p1": [amp_pins["P"], div_pins["P"]],
        "d": [amp_pins["X1A"], div_pins["D"]],
        "vref": [amp_pins["VREF"], div_pins["VREF"]],
    }
    for net, pins in ends.items():
        x = track[net]
        levels = []
        for layer_name, box in pins:
            y = centre_y((layer_name, box))
            if box.right < x:
                wires.horizontal("Metal3", y, box.right - 0.5, x + 0.25, SIGNAL_WIDTH)
            else:
                wires.horizontal("Metal3", y, x - 0.25, box.left + 0.5, SIGNAL_WIDTH)
            wires.via(x, y, "Metal3", "Metal4")
            levels.append(y)
        if net == "p1":
            # up from the top plates: TopMetal1 tab, stacked vias, Metal4 across to the track
            tab_x = snap(bank_x + 10)
            plate_top = bank_y + CAP_PITCH + CAP_SIZE
            tab_y = snap(plate_top + 4.5)
            wires.rect("TopMetal1", tab_x - 1.5, plate_top - 2.0, tab_x + 1.5, tab_y + 1.5)
            wires.via(tab_x, tab_y, "Metal4", "TopMetal1")
            wires.horizontal("Metal4", tab_y, x - 0.25, tab_x + 0.5, 1.0)
            levels.append(tab_y)
        wires.vertical("Metal4", x, min(levels) - 0.25, max(levels) + 0.25, SIGNAL_WIDTH)

    # VSS: west of cdta1, under both blocks, up the east side to the divider's strap
    vss_amp, vss_div = amp_pins["VSS"][1], div_pins["VSS"][1]
    west = snap(amp_box.left - 6)
    south = snap(amp_box.bottom - 8)
    east = snap(div_box.right + 6)
    y = centre_y(amp_pins["VSS"])
    wires.horizontal("Metal3", y, west - 1.5, vss_amp.right - 0.5, SUPPLY_WIDTH)
    wires.via(west, y, "Metal3", "Metal4", 3)
    wires.vertical("Metal4", west, south - 1.5, y + 1.5, SUPPLY_WIDTH)
    wires.horizontal("Metal4", south, west - 1.5, east + 1.5, SUPPLY_WIDTH)
    y = centre_y(div_pins["VSS"])
    wires.vertical("Metal4", east, south - 1.5, y + 1.5, SUPPLY_WIDTH)
    wires.horizontal("Metal3", y, vss_div.right - 0.5, east + 1.5, SUPPLY_WIDTH)
    wires.via(east, y, "Metal3", "Metal4", 3)

    # VDD: west of cdta1, over its top, down onto the divider's strap
    vdd_amp, vdd_div = amp_pins["VDD"][1], div_pins["VDD"][1]
    west = snap(amp_box.left - 12)
    north = snap(max(amp_box.top, div_box.top) + 6)
    drop = snap(vdd_div.center().x)
    y = centre_y(amp_pins["VDD"])
    wires.horizontal("Metal3", y, west - 1.5, vdd_amp.right - 0.5, SUPPLY_WIDTH)
    wires.via(west, y, "Metal3", "Metal4", 3)
    wires.vertical("Metal4", west, y - 1.5, north + 1.5, SUPPLY_WIDTH)
    wires.via(west, north, "Metal3", "Metal4", 3)
    wires.horizontal("Metal3", north, west - 1.5, drop + 1.5, SUPPLY_WIDTH)
    wires.vertical("Metal3", drop, vdd_div.top - 0.5, north + 1.5, SUPPLY_WIDTH)

    # ports, and the inner nets that the testbenches reach
    labels = {
        "IB": amp_pins["IB"], "N": amp_pins["X1B"], "n1": amp_pins["N"],
        "VDD": amp_pins["VDD"], "VSS": amp_pins["VSS"],
        "p1": amp_pins["P"], "d": amp_pins["X1A"], "vref": amp_pins["VREF"],
    }
    for net in ("z", "zg", "sp", "sn"):
        labels[INNER.format(net)] = amp_pins[net]
    for name, (layer_name, box) in labels.items():
        kit.label(top, name, layer_name, snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    kit.label(top, "OUT", "Metal5", bank_x - 0.6, bank_y + 10, bank_x + 2.0, bank_y + 30)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


CHANNEL = 12.0
TRACK_PITCH = 3.0
BANK_CLEARANCE = 12.0
SIGNAL_WIDTH = 0.5
SUPPLY_WIDTH = 3.0
INNER = "xa/{}"

main()
