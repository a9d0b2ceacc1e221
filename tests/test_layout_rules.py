import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "layout_rules.py")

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

# a ptap1 at the origin and one narrow line per metal, far from every case
BASE = [
    ("Activ", (0, 0, 1, 1)),
    ("pSD", (-0.18, -0.18, 1.18, 1.18)),
    ("Cont", (0.42, 0.42, 0.58, 0.58)),
    ("Metal1", (0, 0, 1, 1)),
    ("Metal2", (0, -100, 0.2, -90)),
    ("Metal3", (10, -100, 10.2, -90)),
    ("Metal4", (20, -100, 20.2, -90)),
    ("Metal5", (30, -100, 30.2, -90)),
    ("TopMetal2", (40, -100, 42, -90)),
    ("NWell", (-100, -100, -60, -60)),
]


def write_gds(path, shapes, top="mcore"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def check(path, *options):
    return subprocess.run([sys.executable, SCRIPT, str(path), *options], capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def measure(tmp_path, shapes, base=BASE):
    run = check(write_gds(tmp_path / "case.gds", base + shapes))
    assert run.returncode == 0, run.stderr
    return figures(run.stdout), run.stdout


def test_base_layout_is_clean(tmp_path):
    values, _ = measure(tmp_path, [])
    assert values["lu_b_violations"] == 0
    assert values["wide_space_violations"] == 0
    assert values["substrate_ties"] == 1
    assert values["nplus_areas"] == 0
    assert values["topmetal2_lines"] == 1


# LU.b

def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


@pytest.mark.parametrize("far, violations", [(19, 0), (21, 1)])
def test_lu_b_straight(tmp_path, far, violations):
    values, output = measure(tmp_path, nplus(10, 0, 1 + far, 1))
    assert values["nplus_areas"] == 1
    assert values["lu_b_violations"] == violations
    assert values["lu_b_max_distance_um"] == pytest.approx(far, abs=0.002)
    assert ("LU.b" in output) == bool(violations)


@pytest.mark.parametrize("gap, violations", [(12.5, 0), (14, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, gap, violations):
    # the far corner is sqrt(2) (gap + 1) from the tie's corner, within 20 um on each axis
    values, _ = measure(tmp_path, nplus(1 + gap, 1 + gap, 2 + gap, 2 + gap))
    assert values["lu_b_violations"] == violations
    assert values["lu_b_max_distance_um"] == pytest.approx(math.sqrt(2) * (gap + 1), abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("near_side", [-1, 1])
def test_lu_b_reports_farthest_area(tmp_path, reverse, near_side):
    def area(reach):
        if near_side > 0:
            return nplus(1 + reach - 2, 0, 1 + reach, 1)
        return nplus(-reach, 0, -reach + 2, 1)
    areas = area(12) + [(layer, (1 - x2, y1, 1 - x1, y2)) for layer, (x1, y1, x2, y2) in area(17)]
    if reverse:
        areas.reverse()
    values, _ = measure(tmp_path, areas)
    assert values["nplus_areas"] == 2
    assert values["lu_b_violations"] == 0
    assert values["lu_b_max_distance_um"] == pytest.approx(17, abs=0.002)


def test_lu_b_counts_each_far_area_once(tmp_path):
    values, output = measure(tmp_path, nplus(30, 0, 40, 1) + nplus(0, 30, 1, 31) + nplus(5, 0, 8, 1))
    assert values["nplus_areas"] == 3
    assert values["lu_b_violations"] == 2
    assert values["lu_b_max_distance_um"] == pytest.approx(39, abs=0.002)
    assert output.count("LU.b") == 2


def test_lu_b_skips_nplus_in_nwell(tmp_path):
    values, _ = measure(tmp_path, nplus(-90, -90, -80, -80))
    assert values["nplus_areas"] == 0
    assert values["lu_b_violations"] == 0


def test_lu_b_tie_needs_contact(tmp_path):
    tap = [("Activ", (30, 0, 31, 1)), ("pSD", (29.8, -0.2, 31.2, 1.2))]
    values, _ = measure(tmp_path, nplus(30, 5, 31, 6) + tap)
    assert values["substrate_ties"] == 1
    assert values["lu_b_violations"] == 1
    values, _ = measure(tmp_path, nplus(30, 5, 31, 6) + tap + [("Cont", (30.42, 0.42, 30.58, 0.58))])
    assert values["substrate_ties"] == 2
    assert values["lu_b_violations"] == 0
    assert values["lu_b_max_distance_um"] == pytest.approx(5, abs=0.002)


def test_lu_b_across_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mcore")
    tap = layout.create_cell("ptap1")
    for layer, box in BASE[:4]:
        tap.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for layer, box in BASE[4:] + nplus(10, 0, 20, 1):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(-5, 0))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    run = check(path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["lu_b_violations"] == 1
    assert values["lu_b_max_distance_um"] == pytest.approx(24, abs=0.002)


# wide-metal space

def pair(layer, wide_width, thin_width, space, run, side, thin_first, origin=(0, 20)):
    x, y = origin
    wide = (layer, (x, y, x + wide_width, y + run + 2))
    if side > 0:
        thin = (layer, (x + wide_width + space, y + 1, x + wide_width + space + thin_width, y + 1 + run))
    else:
        thin = (layer, (x - space - thin_width, y + 1, x - space, y + 1 + run))
    return [thin, wide] if thin_first else [wide, thin]


@pytest.mark.parametrize("thin_first", [False, True])
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_wide_line(tmp_path, space, violations, side, thin_first):
    values, output = measure(tmp_path, pair("Metal1", 0.5, 0.16, space, 2, side, thin_first))
    assert values["metal1_wide_space_violations"] == violations
    assert values["wide_space_violations"] == violations
    assert output.count("M1.e Metal1 space 0.210 um") == violations


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run, violations, side):
    values, _ = measure(tmp_path, pair("Metal1", 0.5, 0.16, 0.21, run, side, True))
    assert values["wide_space_violations"] == violations


@pytest.mark.parametrize("width, violations", [(0.3, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, violations):
    values, _ = measure(tmp_path, pair("Metal1", width, 0.16, 0.21, 2, 1, False))
    assert values["wide_space_violations"] == violations


@pytest.mark.parametrize("thin_first", [False, True])
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_space_beside_wide_line(tmp_path, space, violations, side, thin_first):
    values, _ = measure(tmp_path, pair("Metal2", 0.5, 0.2, space, 2, side, thin_first))
    assert values["metal2_wide_space_violations"] == violations
    assert values["wide_space_violations"] == violations


def test_metal2_line_narrower_than_its_threshold(tmp_path):
    values, _ = measure(tmp_path, pair("Metal2", 0.35, 0.2, 0.23, 2, 1, False))
    assert values["wide_space_violations"] == 0


@pytest.mark.parametrize("thin_first", [False, True])
@pytest.mark.parametrize("run, violations", [(9, 0), (11, 1)])
def test_metal3_very_wide_line(tmp_path, run, violations, thin_first):
    shapes = [("Metal3", (0, 20, 11, 32)), ("Metal3", (11.5, 32 - run, 22.5, 44 - run))]
    if thin_first:
        shapes.reverse()
    values, output = measure(tmp_path, shapes)
    assert values["metal3_wide_space_violations"] == violations
    assert values["wide_space_violations"] == violations
    assert output.count("Mn.f Metal3 space 0.500 um") == violations


def test_metal1_close_very_wide_lines_count_once(tmp_path):
    values, output = measure(tmp_path, [("Metal1", (0, 20, 11, 31)), ("Metal1", (11.2, 20, 22.2, 31))])
    assert values["metal1_wide_space_violations"] == 1
    assert output.count("M1.f Metal1 space 0.200 um under 0.6 um") == 1


def test_thin_line_between_two_wide_lines(tmp_path):
    shapes = [("Metal4", (0, 20, 0.5, 24)), ("Metal4", (0.73, 21, 0.93, 23)), ("Metal4", (1.16, 20, 1.66, 24))]
    values, _ = measure(tmp_path, shapes)
    assert values["metal4_wide_space_violations"] == 2


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("space, run, violations", [(4.9, 55, 1), (5.1, 55, 0), (4.9, 45, 0)])
def test_topmetal2_space(tmp_path, space, run, violations, side):
    values, _ = measure(tmp_path, pair("TopMetal2", 6, 2, space, run, side, side > 0, origin=(100, 0)))
    assert values["topmetal2_wide_space_violations"] == violations
    assert values["wide_space_violations"] == violations


def test_topmetal2_may_be_absent(tmp_path):
    base = [shape for shape in BASE if shape[0] != "TopMetal2"]
    values, _ = measure(tmp_path, pair("Metal5", 0.5, 0.2, 0.2, 2, 1, False), base=base)
    assert values["topmetal2_lines"] == 0
    assert values["topmetal2_wide_space_violations"] == 0
    assert values["metal5_wide_space_violations"] == 1


# inputs that must fail

def test_missing_gds_fails(tmp_path):
    run = check(tmp_path / "absent.gds")
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert "lu_b_violations" not in run.stdout


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20,
                                     b"mcore 8 0 box 0 0 1 1\n"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    run = check(path)
    assert run.returncode != 0
    assert "cannot read" in run.stderr
    assert "lu_b_violations" not in run.stdout


@pytest.mark.parametrize("layer", ["Metal1", "pSD", "Cont", "Metal4"])
def test_missing_layer_fails(tmp_path, layer):
    shapes = [shape for shape in BASE if shape[0] != layer]
    run = check(write_gds(tmp_path / "case.gds", shapes))
    assert run.returncode != 0
    assert f"no shapes on {layer}" in run.stderr
    assert "wide_space_violations" not in run.stdout


def test_top_cell_choice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ["mcore", "spare"]:
        cell = layout.create_cell(name)
        for layer, box in BASE:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    run = check(path)
    assert run.returncode != 0
    assert "several top cells" in run.stderr
    assert check(path, "--top", "mcore").returncode == 0
    run = check(path, "--top", "nocell")
    assert run.returncode != 0
    assert "no cell named nocell" in run.stderr


# the layout against the netlist under sign-off

def labelled_gds(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mcore")
    for layer, box in BASE:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    text = layout.layer(8, 25)
    for index, name in enumerate(names):
        cell.shapes(text).insert(db.DText(name, db.DTrans(db.DVector(0.5, 0.5 + index))))
    layout.write(str(path))
    return str(path)


def write_netlist(path, text):
    path.write_text(text)
    return str(path)


def test_netlist_of_this_layout_passes(tmp_path):
    gds = labelled_gds(tmp_path / "case.gds", ["OUT", "N", "IB", "VDD", "VSS", "p1"])
    netlist = write_netlist(tmp_path / "cells.spice",
                            "* cells\n.subckt other A B\n.ends\n.SUBCKT mcore OUT N IB\n+ VDD VSS\nR1 OUT N 1k\n.ends\n")
    run = check(gds, "--netlist", netlist)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["ports_labelled"] == 5


def test_netlist_port_without_label_fails(tmp_path):
    gds = labelled_gds(tmp_path / "case.gds", ["OUT", "N", "IB", "VDD"])
    netlist = write_netlist(tmp_path / "cells.spice", ".subckt mcore OUT N IB VDD VSS\n.ends\n")
    run = check(gds, "--netlist", netlist)
    assert run.returncode != 0
    assert "VSS" in run.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    gds = labelled_gds(tmp_path / "case.gds", ["OUT", "N", "IB", "VDD", "VSS"])
    netlist = write_netlist(tmp_path / "cells.spice", ".subckt cdta1 OUT N IB VDD VSS\n.ends\n")
    run = check(gds, "--netlist", netlist)
    assert run.returncode != 0
    assert "no .subckt mcore" in run.stderr


def test_missing_netlist_fails(tmp_path):
    gds = labelled_gds(tmp_path / "case.gds", ["OUT"])
    run = check(gds, "--netlist", str(tmp_path / "absent.spice"))
    assert run.returncode != 0
