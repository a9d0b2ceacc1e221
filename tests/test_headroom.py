import pytest

import headroom
from measure import MeasureError, read_table

CELLS = """\
.subckt pair A B VDD VSS
XM1 A G S VSS sg13_hv_nmos w=4u l=1u
XM2 B G S VSS sg13_hv_nmos w=4u l=1u
XR1 S VSS VSS rppd w=1u l=10u
.ends
.subckt load A B VDD VSS
XM3 A A VDD VDD sg13_hv_pmos w=4u l=1u
+ ng=2
XP1 A B VDD VSS pair
.ends
"""


def write_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return str(path)


def test_devices_walk_the_hierarchy(tmp_path):
    subckts = headroom.read_subckts([write_cells(tmp_path)])
    found = headroom.devices(subckts, "xdut a b vdd 0 load".split(), "", {}, ())
    paths = [device[0] for device in found]
    assert paths == ["xdut.xm3", "xdut.xp1.xm1", "xdut.xp1.xm2"]
    first = found[1]
    assert first[2] == {"d": "a", "g": "xdut.xp1.g", "s": "xdut.xp1.s", "b": "0"}
    assert headroom.label(first) == "pair M1"
    assert headroom.op_name(found[0]) == "@n.xdut.xm3.nsg13_hv_pmos"


def test_margins_known_answer(tmp_path):
    subckts = headroom.read_subckts([write_cells(tmp_path)])
    found = headroom.devices(subckts, "xdut a b vdd 0 load".split(), "", {}, ())
    names = [headroom.op_name(device) for device in found]
    # PMOS values come out positive from the model, as the NMOS ones do
    values = {"xdut.xm3": (0.9, 0.3), "xdut.xp1.xm1": (0.25, 0.2), "xdut.xp1.xm2": (0.5, 0.1)}
    header = " time " + " ".join(f"{name}[{quantity}]" for name in names for quantity in ("vds", "vdss"))
    row = " 3e-4 " + " ".join(f"{value:g}" for device in found for value in values[device[0]])
    path = tmp_path / "headroom.txt"
    path.write_text(header + "\n" + row.replace("3e-4", "2.9e-4") + "\n" + row + "\n")
    result = headroom.margins(read_table(str(path)), found)
    assert result == pytest.approx({"load M3": 600.0, "pair M1": 50.0, "pair M2": 400.0})


def test_worst_in_both_orders():
    assert headroom.worst({"a": 80.0, "b": -20.0}) == ("b", -20.0)
    assert headroom.worst({"b": -20.0, "a": 80.0}) == ("b", -20.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        headroom.worst({})


def test_schematic_swap(tmp_path):
    extracted = tmp_path / "signoff.spice"
    extracted.write_text(".subckt mcore OUT N\nX0 a b c d sg13_hv_nmos\n.ends\n.subckt bias A\nXM1 A A 0 0 sg13_hv_nmos\n.ends\n")
    schematic = tmp_path / "mcore.spice"
    schematic.write_text(".subckt mcore OUT N\n.ends\n")
    path = headroom.schematic_netlist(str(extracted), str(schematic), "mcore", str(tmp_path / "out.spice"))
    text = open(path).read()
    assert "X0 a b c d" not in text
    assert "XM1 A A 0 0" in text
    assert text.strip().endswith(f".include {schematic}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        headroom.read_subckts([str(tmp_path / "missing.spice")])


def test_parse_value():
    assert headroom.parse_value("10u") == pytest.approx(10e-6)
    assert headroom.parse_value("1.2meg") == pytest.approx(1.2e6)
    with pytest.raises(MeasureError):
        headroom.parse_value("ten")


def test_judged_keeps_sources_and_drops_switches():
    source = ("xdut.xcalfe.xmnb", "sg13_hv_nmos", {}, ("rudbiq", "calfe"))
    switch = ("xdut.xcalfe.xmssn", "sg13_hv_nmos", {}, ("rudbiq", "calfe"))
    trim = ("xdut.xtrim.xm1", "sg13_hv_nmos", {}, ("rudbiq", "trim"))
    pair = ("xdut.xdda.xm1", "sg13_hv_nmos", {}, ("rudbiq", "dda"))
    assert [headroom.judged(device) for device in (source, switch, trim, pair)] == [True, False, False, True]
