import numpy as np
import pytest

import pair
from measure import MeasureError


class Record(dict):
    pass


def test_crossing_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert pair.crossing(time, values, 0.25) == pytest.approx(1.25)
    falling = values[::-1]
    assert pair.crossing(time, falling, 0.25, rising=False) == pytest.approx(1.75)


def test_crossing_never_fails():
    with pytest.raises(MeasureError):
        pair.crossing([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.5)


def test_window_mean_known_answer():
    time = np.linspace(0.0, 2.0, 201)
    assert pair.window_mean(time, 3.0 * time, 1.0, 2.0) == pytest.approx(4.5, rel=1e-6)
    assert pair.window_mean(time, -2.0 + 0 * time, 0.5, 1.5) == pytest.approx(-2.0)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError):
        pair.window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def trim_record(levels):
    record = Record(time=np.array([0.0, 1.0]))
    for bit, level in enumerate(levels):
        record[f"v(xdut.xanalog.trim{bit})"] = np.array([level, level])
    return record


def test_code_at_bit_order():
    assert pair.code_at(trim_record([3.3, 0.0, 0.0]), 3.3, 0.5) == 1
    assert pair.code_at(trim_record([0.0, 0.0, 3.3]), 3.3, 0.5) == 4
    assert pair.code_at(trim_record([0.0, 3.3, 3.3]), 3.3, 0.5) == 6


def test_code_between_rails_fails():
    with pytest.raises(MeasureError):
        pair.code_at(trim_record([1.6, 0.0, 0.0]), 3.3, 0.5)


def test_fixture_ratio_pins_set_one():
    lines = pair.pair_fixture(3.3, 1.2, "3.3", "10u", "1.2", 1e-4, 2e-4)
    assert "Rratio0 ratio0 dvdd 1k" in lines
    assert "Rratio1 ratio1 0 1k" in lines
    assert "Rratio8 ratio8 0 1k" in lines


def test_transient_deck_restores_trtol():
    lines = pair.transient_deck("h.spice", "n.spice", 3.3, 1.2, 1e-3, "dc 3.3", "dc 10u", "dc 1.2",
                                100e-6, 150e-6, "out.txt")
    control = lines.index(".control")
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "set xtrtol=7" in lines[control:tran]


def test_supply_order_needs_a_case(monkeypatch):
    import supply_order
    monkeypatch.setattr("sys.argv", ["supply_order.py", "early"])
    with pytest.raises(MeasureError):
        supply_order.main()


def test_window_mean_counts_a_spike_by_its_width():
    # 1 A for 1 ns in a 1 ms window is 1 uA, wherever a uniform grid would fall
    time = np.array([0.0, 0.5e-3, 0.5e-3 + 1e-12, 0.5e-3 + 1e-9, 0.5e-3 + 1e-9 + 1e-12, 1e-3])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert pair.window_mean(time, values, 0.0, 1e-3) == pytest.approx(1e-6, rel=1e-2)


def test_stage_image_copies_the_logic_into_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "build" / "logic").mkdir(parents=True)
    (tmp_path / "build" / "logic" / "tune_cosim.vvp").write_text("image")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.chdir(tmp_path)
    pair.stage_image(str(run))
    assert (run / "tune_cosim.vvp").read_text() == "image"
    model = [line for line in pair.includes("h.spice", "n.spice") if "d_cosim" in line][0]
    assert 'sim_args=["tune_cosim.vvp"]' in model


def test_stage_image_without_logic_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError):
        pair.stage_image(str(tmp_path))
