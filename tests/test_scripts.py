import math
import os
import subprocess
import sys

import numpy as np
import pytest

import dr
import trim
from measure import MeasureError

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts")


def write_record(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for index, moment in enumerate(time):
            handle.write(f" {moment:.12e} " + " ".join(f"{columns[name][index]:.12e}" for name in columns) + "\n")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, script)], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# trim deck

def test_trim_deck_sets_code_bits():
    text = "\n".join(trim.deck("header.spice", "cells.spice", "top.spice", 3.3))
    blocks = text.split("ac dec")[:-1]
    assert len(blocks) == 8
    code5 = blocks[5].splitlines()[-3:]
    assert code5 == ["alter vtrim0 dc = 3.3", "alter vtrim1 dc = 0", "alter vtrim2 dc = 3.3"]
    code6 = blocks[6].splitlines()[-3:]
    assert code6 == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 3.3", "alter vtrim2 dc = 3.3"]


# dynamic-range search

def cubic_stage(drive, step):
    # THD of a soft cubic stage: third harmonic over fundamental = k a^2 / 4
    k = 0.16
    thd = 20 * math.log10(k * drive**2 / 4)
    return thd, drive


def test_search_finds_one_percent_point():
    expected = math.sqrt(0.04 / 0.16)
    assert dr.search(cubic_stage) == pytest.approx(expected, rel=0.03)


def test_search_never_distorting_returns_top_step():
    found = dr.search(lambda drive, step: (-90.0, drive))
    assert found < dr.HIGHEST_PEAK
    assert found > 0.95 * dr.HIGHEST_PEAK


def test_search_always_distorting_fails():
    with pytest.raises(MeasureError):
        dr.search(lambda drive, step: (-10.0, drive))


# post scripts

def test_thd_post_on_known_record(tmp_path):
    time = np.linspace(0, 1.5e-3, 6001)
    out = 1.1 + 0.4 * np.sin(2 * np.pi * 2e3 * time) + 0.004 * np.sin(2 * np.pi * 6e3 * time)
    write_record(tmp_path / "thd_out.txt", time, {"v(in)": out, "v(out)": out})
    run = run_post("thd_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert values["out_vpp"] == pytest.approx(0.8, rel=1e-3)


def test_thd_post_without_record_fails(tmp_path):
    run = run_post("thd_post.py", tmp_path)
    assert run.returncode != 0
    assert "thd_db" not in run.stdout


def test_function_post_on_known_records(tmp_path):
    time = np.linspace(0, 3e-3, 24001)
    vin = 1.1 + 0.1 * np.sin(2 * np.pi * 1e3 * time) + 0.1 * np.sin(2 * np.pi * 40e3 * time)
    vout = 1.1 + 0.1 * 0.9 * np.sin(2 * np.pi * 1e3 * time - 0.2) + 0.1 * 0.05 * np.sin(2 * np.pi * 40e3 * time)
    write_record(tmp_path / "function_tones.txt", time, {"v(in)": vin, "v(out)": vout})
    band_time = np.linspace(0, 2e-3, 16001)
    vin = 1.1 + 0.5 * np.sin(2 * np.pi * 13e3 * band_time)
    vout = 1.1 + 0.25 * np.sin(2 * np.pi * 13e3 * band_time) + 0.0025 * np.sin(2 * np.pi * 39e3 * band_time)
    write_record(tmp_path / "function_band.txt", band_time, {"v(in)": vin, "v(out)": vout})
    square = np.where((time % 1e-3) < 0.5e-3, 0.4, -0.4)
    settle = np.clip(time - 2e-3, 0, None)
    vout = np.where(time < 2e-3, 1.1 + square, 1.1 - 0.4 + 0.8 * (1 - np.exp(-settle / 10e-6)) + 0.04 * np.exp(-((settle - 100e-6) / 10e-6) ** 2))
    write_record(tmp_path / "function_step.txt", time, {"v(in)": 1.1 + square, "v(out)": vout})
    run = run_post("function_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["gain_1k_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert values["gain_40k_db"] == pytest.approx(20 * math.log10(0.05), abs=0.05)
    assert values["gain_13k_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert values["thd_13k_db"] == pytest.approx(-40.0, abs=0.1)
    assert values["overshoot_pct"] == pytest.approx(5.0, abs=0.3)


def test_function_post_with_garbled_record_fails(tmp_path):
    (tmp_path / "function_tones.txt").write_text(" time v(in) v(out)\n 0 1 nope\n 1 2 3\n")
    run = run_post("function_post.py", tmp_path)
    assert run.returncode != 0


def test_fixture_code_levels():
    import bench
    lines = bench.fixture("h", "n", "t", 3.0, "Vsrc src 0 1", code=4)
    assert "Vtrim2 trim2 0 3.0" in lines
    assert "Vtrim1 trim1 0 0" in lines
    assert "Vtrim0 trim0 0 0" in lines
    lines = bench.fixture("h", "n", "t", 3.0, "Vsrc src 0 1", code=1)
    assert "Vtrim0 trim0 0 3.0" in lines and "Vtrim2 trim2 0 0" in lines
    assert "Rload out 0 100k" in lines


def test_fixture_starting_guess_follows_supply():
    import bench
    guess = [line for line in bench.fixture("h", "n", "t", 3.6, "Vsrc src 0 1") if line.startswith(".nodeset")]
    assert guess == [".nodeset v(xdut.xcore.xmcore.xa.z)=1.8 v(xdut.xcore.xmcore.p1)=1.2 v(xdut.xcore.xmcore.d)=1.2"]


def test_divider_wide_units_equal_the_narrow_unit():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "cells"))
    import divider
    import rppd
    narrow = rppd.value(divider.BIG_LENGTH, divider.BIG_WIDTH)
    wide = rppd.value(divider.THEVENIN_LENGTH, divider.THEVENIN_WIDTH)
    # a 0.5 um unit of 19.19 um reads 9883 ohm in the kit's model at typical
    assert abs(narrow - 9883) < 5
    # both lengths sit on the 5 nm drawing grid, which moves the wide unit by half a step at most
    assert abs(wide / narrow - 1) < 2.5e-9 / divider.THEVENIN_LENGTH + 1e-9
    for size in (divider.BIG_LENGTH, divider.THEVENIN_LENGTH):
        assert abs(size / 5e-9 - round(size / 5e-9)) < 1e-6
    assert 3.9 * divider.BIG_LENGTH < divider.THEVENIN_LENGTH < 4.1 * divider.BIG_LENGTH


# blockers record

def blocker_record(product_dbc, other_dbc, other_hz):
    time = np.arange(0, 2.5e-3, 0.2e-6)
    probe = 0.05
    value = 1.0 + probe * np.sin(2 * math.pi * 3e3 * time)
    value += probe * 10 ** (product_dbc / 20) * np.sin(2 * math.pi * 5e3 * time + 0.4)
    value += probe * 10 ** (other_dbc / 20) * np.sin(2 * math.pi * other_hz * time)
    return time, value


@pytest.mark.parametrize("product_dbc, other_dbc, other_hz, worst_hz",
                         [(-40.0, -60.0, 8e3, 5e3), (-60.0, -40.0, 8e3, 8e3), (-60.0, -40.0, 1e3, 1e3)])
def test_blocker_lines_known_answer(product_dbc, other_dbc, other_hz, worst_hz):
    import blockers_post
    time, value = blocker_record(product_dbc, other_dbc, other_hz)
    found = blockers_post.measure(time, value)
    assert found["probe_mv"] == pytest.approx(50.0, rel=1e-3)
    assert found["product_dbc"] == pytest.approx(product_dbc, abs=0.05)
    assert found["worst_line_dbc"] == pytest.approx(max(product_dbc, other_dbc), abs=0.05)
    assert found["worst_line_hz"] == worst_hz


def test_blockers_post_without_record_fails(tmp_path):
    result = run_post("blockers_post.py", tmp_path)
    assert result.returncode != 0
    (tmp_path / "blockers.txt").write_text(" time v(in) v(out)\n 0 1 1\n 1e-6 x 1\n 2e-6 1 1\n")
    assert run_post("blockers_post.py", tmp_path).returncode != 0


def test_cosim_fault_finds_a_dead_logic():
    import bench
    log = ("Circuit: pair\n"
           "Instance: a.xdut.xtune.atune   Message: Warning: mismatched XSPICE/co-simulator input counts: 15/0.\n"
           "/tmp/tmp.f46aobz5o3/build/logic/tune_cosim.vvp: Unable to open input file.\n")
    assert "15/0" in bench.cosim_fault(log)
    assert "Unable to open" in bench.cosim_fault(log.split("\n", 2)[2])


def test_cosim_fault_passes_a_clean_log():
    import bench
    assert bench.cosim_fault("Circuit: pair\nNo. of Data Rows : 6009\n") is None
    assert bench.cosim_fault("") is None
