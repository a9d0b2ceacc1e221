"""LU.b and the wide-metal space rules of SG13G2, measured on a flattened layout."""

import argparse
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import run_script  # noqa: E402
from measure import MeasureError  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ["Activ", "pSD", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

TIE_REACH = 20.0

# rule, layer, width above, parallel run above, least space (um)
SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for metal in ["Metal2", "Metal3", "Metal4", "Metal5"]:
    SPACE_RULES += [
        ("Mn.e", metal, 0.39, 1.0, 0.24),
        ("Mn.f", metal, 10.0, 10.0, 0.6),
    ]
SPACE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# a 512-gon keeps within a nanometre of the true circle at 20 um
CIRCLE_POINTS = 512


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {value:.3f}", flush=True)


def load(path, top_name):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read ({error})".replace("\n", " "))

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise MeasureError(f"{path}: no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise MeasureError(f"{path}: several top cells ({names}), name one with --top")
    return layout, tops[0]


def flat_regions(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(number, datatype))
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise MeasureError(f"{top.name}: no shapes on {', '.join(missing)}")
    return regions


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def point_text(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def box_text(layout, box):
    return f"{point_text(layout, box.p1)} to {point_text(layout, box.p2)}"


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
              for step in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    """The parts of the N+ areas farther than radius (dbu) from every tie."""
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(circle(radius))


def latchup(layout, regions):
    # N+ and tie areas outside the wells
    nplus = ((regions["Activ"] - regions["pSD"]) - regions["NWell"]).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - regions["NWell"]).merged()
    ties = ties.overlapping(regions["Cont"])
    reach = to_dbu(layout, TIE_REACH)

    outside = beyond(nplus, ties, reach)
    violating = nplus.overlapping(outside)
    for area in violating.each():
        part = outside & db.Region(area)
        print(f"LU.b N+ area {box_text(layout, area.bbox())} lies partly beyond {TIE_REACH:g} um"
              f" of every substrate tie, in {box_text(layout, part.bbox())}")

    figure("nplus_areas", nplus.count())
    figure("substrate_ties", ties.count())
    figure("lu_b_violations", violating.count())

    # farthest N+ point, by bisection on the reach
    if nplus.is_empty() or ties.is_empty():
        return
    near, far = 0, reach
    while not beyond(nplus, ties, far).is_empty():
        near, far = far, 2 * far
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(nplus, ties, middle).is_empty():
            far = middle
        else:
            near = middle
    figure("lu_b_max_distance_um", far * layout.dbu)


def wide_spacing(layout, regions):
    markers = {metal: [] for metal in METALS}
    for rule, metal, width, run, space in SPACE_RULES:
        shapes = regions[metal]
        half = to_dbu(layout, width / 2)
        wide = shapes.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # A two-layer check of the metal against its wide part finds nothing between two
        # wide lines, because their coincident edges shield each other. We check the metal
        # against itself and keep the pairs that face a wide part over the run instead.
        beside = wide.sized(2)
        least_run = to_dbu(layout, run) + 1
        pairs = shapes.space_check(to_dbu(layout, space), False, db.Region.Projection, None, least_run, None)
        for pair in pairs.each():
            facing = max(db.Edges([edge]).inside_part(beside).length() for edge in (pair.first, pair.second))
            if facing >= least_run:
                markers[metal].append((pair.polygon(0), pair.distance() * layout.dbu, rule, space))

    # one violation per facing pair
    total = 0
    for metal in METALS:
        figure(f"{metal.lower()}_lines", regions[metal].count())
        merged = db.Region([polygon for polygon, *_ in markers[metal]]).merged()
        for place in merged.each():
            found = [marker for marker in markers[metal] if marker[0].bbox().inside(place.bbox())]
            distance = min(marker[1] for marker in found)
            rule, space = max(found, key=lambda marker: marker[3])[2:]
            print(f"{rule} {metal} space {distance:.3f} um under {space:g} um"
                  f" at {box_text(layout, place.bbox())}")
        figure(f"{metal.lower()}_wide_space_violations", merged.count())
        total += merged.count()
    figure("wide_space_violations", total)


def subckt_ports(path, name):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise MeasureError(f"{path}: no .subckt {name}")


def labels(top):
    found = set()
    for index in top.layout().layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found


def same_cell(top, netlist):
    """The netlist under sign-off is this layout's: its subcircuit's ports are labelled here."""
    ports = subckt_ports(netlist, top.name)
    missing = sorted(set(ports) - labels(top))
    if not ports or missing:
        raise MeasureError(f"{top.name}: ports of {netlist} without a label in the layout: "
                           f"{' '.join(missing) or 'none listed'}")
    figure("ports_labelled", len(ports))


def main(path, top_name, netlist):
    layout, top = load(path, top_name)
    if netlist is not None:
        same_cell(top, netlist)
    regions = flat_regions(layout, top)
    latchup(layout, regions)
    wide_spacing(layout, regions)
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the top cell must match the labels")
    arguments = parser.parse_args()
    run_script("layout_rules", main, arguments.gds, arguments.top, arguments.netlist)
