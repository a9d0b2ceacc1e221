"""SG13G2 layers, PCells, vias and labels for the mcore layout scripts."""

import pya

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def on_grid(*values):
    for value in values:
        steps = value / GRID
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{value} um is off the 5 nm grid")


def pcell(layout, name, **params):
    """One kit PCell; every parameter as the kit's string, such as w='2u'."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    on_grid(x, y)
    trans = pya.DTrans(rotation, mirror, pya.DVector(x, y))
    return parent.insert(pya.DCellInstArray(child.cell_index(), trans))


def rect(cell, layer_name, x1, y1, x2, y2):
    on_grid(x1, y1, x2, y2)
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), layer_name)).insert(box)
    return box


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A kit via stack centred on (x, y), from bottom to top layer."""
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows)
    return place(cell, stack, x, y)


def label(cell, name, layer_name, x1, y1, x2, y2):
    """A port or probed net: metal, its pin shape and the text, in this cell."""
    rect(cell, layer_name, x1, y1, x2, y2)
    rect(cell, layer_name + ".pin", x1, y1, x2, y2)
    centre = pya.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    cell.shapes(layer(cell.layout(), layer_name + ".text")).insert(
        pya.DText(name, pya.DTrans(pya.DVector(centre.x, centre.y))))


def mos(cell, kind, w, l, ng, x, y):
    """A thick-oxide MOS with its straps, lower-left Activ corner at (x, y).

    Even strips (the outer ones) join on a Metal1 bar below the Activ, odd
    strips on a bar above it, and the gates on a poly bar above the Activ
    with one contact beyond its right end. Returns the three bars as boxes:
    'even', 'odd' and 'gate'.
    """
    device = pcell(cell.layout(), kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    place(cell, device, x, y)
    finger = round(w / ng / GRID) * GRID
    pitch = l + 0.38
    width = ng * pitch + 0.30
    strips = [x + 0.07 + i * pitch for i in range(ng + 1)]

    # gate bar and contact
    rect(cell, "GatPoly", x + 0.34, y + finger + 0.18, x + width + 0.45, y + finger + 0.48)
    contact_x = x + width + 0.20
    rect(cell, "Cont", contact_x, y + finger + 0.25, contact_x + 0.16, y + finger + 0.41)
    gate = rect(cell, "Metal1", contact_x - 0.05, y + finger + 0.20, contact_x + 0.35, y + finger + 0.46)

    # source and drain bars
    even = rect(cell, "Metal1", x + 0.07, y - 0.64, strips[-1 if ng % 2 == 0 else -2] + 0.16, y - 0.38)
    for strip in strips[0::2]:
        rect(cell, "Metal1", strip, y - 0.64, strip + 0.16, y)
    odd_strips = strips[1::2]
    odd = rect(cell, "Metal1", odd_strips[0], y + finger + 0.70, odd_strips[-1] + 0.16, y + finger + 0.96)
    for strip in odd_strips:
        rect(cell, "Metal1", strip, y + finger, strip + 0.16, y + finger + 0.96)
    return {"even": even, "odd": odd, "gate": gate}
