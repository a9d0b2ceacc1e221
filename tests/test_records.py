import math
import os
import shutil

import numpy as np
import pytest

import model_fit
import model_records
import plots
import sweep
import twotone
from measure import MeasureError

KNOWN = {
    "C_MUL": 1.0e-9, "R_MUL": 550.0, "C_F": 200e-12,
    "G_M2": 53e-6, "TAU_A": 12e-6, "F_POLE": 400e3, "Q_POLE": 1.2, "G_N": 0.7e-6, "C_N": 0.2e-12,
    "TRIM_STEP": 1 / 1.06, "GAIN": 1.0, "OFFSET": 0.0, "VCM_SHARE": 1 / 3,
    "A2": 0.0, "A3": -0.01, "V_LOW": 0.08, "V_HIGH": 0.9, "KNEE": 0.03,
    "NOISE_WHITE": 4e-21, "NOISE_CORNER": 600.0,
}
TITLE = "RUDBIQ model parameters at corner tt (27 C, 3.3 V), test set"


def parameter_folder(tmp_path, name="params"):
    folder = tmp_path / name
    folder.mkdir()
    model_fit.write_parameters(str(folder), KNOWN, 3.3, TITLE)
    return folder


def need_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"


def read_csv(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    table = [line.split(",") for line in lines if not line.startswith("#")]
    return comments, [dict(zip(table[0], row)) for row in table[1:]]


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# sweep: measurement

@pytest.mark.parametrize("third", [0.05, -0.05])
def test_sweep_cubic_stage(third):
    time = np.linspace(0, 1e-3, 2001)
    drive = 0.8 * np.sin(2 * math.pi * 2e3 * time)
    second = 0.02
    vout = 1.1 + drive + second * drive**2 + third * drive**3
    point = sweep.measure_point(time, 1.1 + drive, vout)

    fundamental = 0.8 + 0.75 * third * 0.8**3
    hd2 = second * 0.8**2 / 2
    hd3 = abs(third) * 0.8**3 / 4
    assert point["output_vpp"] == pytest.approx(2 * fundamental, rel=1e-4)
    assert point["gain_db"] == pytest.approx(20 * math.log10(fundamental / 0.8), abs=2e-3)
    assert math.copysign(1, point["gain_db"]) == math.copysign(1, third)
    assert point["hd2_dbc"] == pytest.approx(20 * math.log10(hd2 / fundamental), abs=0.02)
    assert point["hd3_dbc"] == pytest.approx(20 * math.log10(hd3 / fundamental), abs=0.02)
    assert point["thd_db"] == pytest.approx(10 * math.log10((hd2**2 + hd3**2) / fundamental**2), abs=0.02)


def test_sweep_needs_a_tone():
    time = np.linspace(0, 1e-3, 2001)
    with pytest.raises(MeasureError):
        sweep.measure_point(time, np.ones(time.size), np.ones(time.size))


def test_sweep_threshold_in_both_orders():
    rows = [{"output_vpp": vpp, "thd_db": thd, "status": "ok"}
            for vpp, thd in [(1.0, -70.0), (1.6, -50.0), (2.0, -44.0), (2.2, -36.0)]]
    expected = 2 * math.exp(math.log(1.0) + 0.5 * (math.log(1.1) - math.log(1.0)))
    assert sweep.threshold_point(rows) == pytest.approx(expected, rel=1e-9)
    assert sweep.threshold_point(rows[::-1]) == pytest.approx(expected, rel=1e-9)
    assert sweep.threshold_point(rows[:3]) is None


# sweep and twotone: parameter files

@pytest.mark.parametrize("script", [sweep, twotone])
def test_parameter_files_must_be_whole(tmp_path, script, capsys):
    def attempt(folder):
        out = tmp_path / "out.csv"
        code = script.main([str(folder), "--out", str(out), "--png", str(tmp_path / "out.png"),
                            "--work", str(tmp_path / "work")])
        assert code != 0
        assert not out.exists()

    attempt(tmp_path / "absent")
    assert "absent" in capsys.readouterr().err

    folder = parameter_folder(tmp_path)
    (folder / "rudbiq_params.json").write_text('{"C_MUL": 1e-9,')
    attempt(folder)

    folder = parameter_folder(tmp_path, "no_header")
    (folder / "rudbiq_params.svh").unlink()
    attempt(folder)

    folder = parameter_folder(tmp_path, "no_filter")
    text = (folder / "rudbiq_params.svh").read_text()
    (folder / "rudbiq_params.svh").write_text(text.replace("`define RUDBIQ_FILTER", "`define FILTER"))
    attempt(folder)


# sweep: model runs

def test_sweep_on_the_model(tmp_path):
    need_icarus()
    folder = parameter_folder(tmp_path)
    out = tmp_path / "sweep.csv"
    code = sweep.main([str(folder), "--out", str(out), "--png", str(tmp_path / "sweep.png"),
                       "--work", str(tmp_path / "work"), "--low", "0.5", "--high", "1.0", "--points", "2"])
    assert code == 0
    comments, rows = read_csv(out)
    assert comments[0] == f"# {TITLE}"
    assert "# corner: tt" in comments
    assert any("real-number model" in line for line in comments)
    assert [row["status"] for row in rows] == ["ok", "ok"]

    # the cubic acts on the filtered deviation, HD3 = |A3| y^2 / 4
    for row in rows:
        deviation = float(row["requested_vpp"]) / 2 * abs(model_fit.response([2e3], KNOWN)[0])
        assert float(row["gain_db"]) == pytest.approx(0.0, abs=0.2)
        assert float(row["output_vpp"]) == pytest.approx(2 * deviation * (1 - 0.0075 * deviation**2), rel=1e-3)
        assert float(row["hd3_dbc"]) == pytest.approx(20 * math.log10(0.01 * deviation**2 / 4), abs=0.1)
    assert (tmp_path / "sweep.png").stat().st_size > 1000


def test_sweep_records_a_point_that_is_not_a_number(tmp_path):
    need_icarus()
    folder = parameter_folder(tmp_path)
    header = folder / "rudbiq_params.svh"
    header.write_text(header.read_text().replace(".GAIN(1.000000000e+00)", ".GAIN(0.0 / 0.0)"))
    out = tmp_path / "sweep.csv"
    code = sweep.main([str(folder), "--out", str(out), "--png", str(tmp_path / "sweep.png"),
                       "--work", str(tmp_path / "work"), "--points", "2"])
    assert code != 0
    _, rows = read_csv(out)
    assert [row["status"] for row in rows] == ["not a number", "not a number"]
    assert (tmp_path / "sweep.png").exists()


def test_a_garbled_job_fails_alone(tmp_path):
    need_icarus()
    folder = parameter_folder(tmp_path)
    jobs = [model_records.Job(name, 1e-4, 1e-4, [(2e3, 0.1)]) for name in ("first", "bad", "last")]
    jobs[1].line = lambda: "bad 0.0001 x"
    failed = sweep.run_jobs(str(folder), jobs)
    assert list(failed) == ["bad"] and "garbled" in failed["bad"]
    assert (folder / "first.txt").exists() and (folder / "last.txt").exists()
    assert not (folder / "bad.txt").exists()


# twotone: measurement

def two_tone_record(lines, spacing=0.5e-6):
    time = np.arange(0, 2e-3 + spacing / 2, spacing)
    value = 1.1 + sum(peak * np.sin(2 * math.pi * frequency * time + 0.3 * index)
                      for index, (frequency, peak) in enumerate(lines))
    return time, value


@pytest.mark.parametrize("lower, upper", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_intermodulation_in_both_orders(lower, upper):
    time, value = two_tone_record([(4e3, 0.3), (5e3, 0.25), (3e3, lower), (6e3, upper), (1e3, 2e-4)])
    frequency, lines = twotone.spectrum(time, value)
    found = twotone.intermodulation(frequency, lines, 4e3, 5e3)
    assert found["tone_dbv"] == pytest.approx(20 * math.log10(0.25), abs=0.01)
    assert found["im3_lower_dbc"] == pytest.approx(20 * math.log10(lower / 0.25), abs=0.02)
    assert found["im3_upper_dbc"] == pytest.approx(20 * math.log10(upper / 0.25), abs=0.02)
    assert found["im3_worst_dbc"] == pytest.approx(20 * math.log10(3e-3 / 0.25), abs=0.02)
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(0.25 / 3e-3), abs=0.02)
    assert found["spur_hz"] == (3e3 if lower > upper else 6e3)


def test_sfdr_takes_a_spur_other_than_im3():
    time, value = two_tone_record([(4e3, 0.3), (5e3, 0.3), (3e3, 1e-4), (6e3, 1e-4), (9e3, 5e-4)])
    found = twotone.intermodulation(*twotone.spectrum(time, value), 4e3, 5e3)
    assert found["spur_hz"] == 9e3
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(0.3 / 5e-4), abs=0.02)


def test_intermodulation_refuses_tones_off_the_grid():
    time, value = two_tone_record([(4e3, 0.3), (5e3, 0.3)])
    frequency, lines = twotone.spectrum(time, value)
    with pytest.raises(MeasureError):
        twotone.intermodulation(frequency, lines, 4.2e3, 5e3)
    with pytest.raises(MeasureError):
        twotone.intermodulation(frequency, np.zeros(lines.size), 4e3, 5e3)


def test_blocker_product_against_the_probe():
    time, value = two_tone_record([(150e3, 0.01), (295e3, 0.01), (3e3, 0.05), (5e3, 2e-4)])
    found = twotone.blocker_product(*twotone.spectrum(time, value))
    assert found["tone_dbv"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert found["im3_5k_v"] == pytest.approx(2e-4, rel=0.01)
    assert found["im3_5k_dbc"] == pytest.approx(20 * math.log10(2e-4 / 0.05), abs=0.05)


# twotone: model runs

def test_twotone_on_the_model(tmp_path):
    need_icarus()
    folder = parameter_folder(tmp_path)
    work = tmp_path / "work"
    sweep.prepare(str(folder), str(work))
    rows = twotone.collect(str(work), [0.3], [0.3])
    assert [row["status"] for row in rows] == ["ok", "ok"]

    # third order at OUT: 2 f1 - f2 is 3/4 |A3| y1^2 y2, against the smaller tone y2
    first, second, probe = (0.3 * abs(value) for value in model_fit.response([4e3, 5e3, 3e3], KNOWN))
    in_band, blocker = rows
    assert in_band["im3_lower_dbc"] == pytest.approx(20 * math.log10(0.0075 * first**2), abs=0.2)
    assert in_band["im3_upper_dbc"] == pytest.approx(20 * math.log10(0.0075 * first * second), abs=0.2)
    assert in_band["tone_dbv"] == pytest.approx(20 * math.log10(second), abs=0.05)

    # the model filters the blockers ahead of its nonlinearity
    assert blocker["tone_dbv"] == pytest.approx(20 * math.log10(probe / 0.3 * 0.05), abs=0.05)
    assert blocker["im3_5k_v"] < 1e-9


# plots

def lowpass(frequency, f0, quality=0.71):
    s = 1j * np.asarray(frequency) / f0
    return 1 / (1 + s / quality + s**2)


@pytest.mark.parametrize("ascending", [True, False])
def test_best_code_in_both_orders(ascending):
    frequency = np.logspace(1, math.log10(2e6), 341)
    f0 = [8.0e3, 8.7e3, 9.4e3, 9.8e3, 10.15e3, 11.0e3, 11.8e3, 12.6e3]
    if not ascending:
        f0 = f0[::-1]
    responses = {code: (frequency, lowpass(frequency, value)) for code, value in enumerate(f0)}
    code, f0_by_code = plots.choose_code(responses)
    assert code == (4 if ascending else 3)
    assert f0_by_code[code] == pytest.approx(10.15e3, rel=2e-3)


def test_multiplier_of_a_series_rc(tmp_path):
    frequency = np.logspace(1, math.log10(2e6), 341)
    impedance = 550.0 + 1 / (2j * math.pi * frequency * 1e-9)
    across = 0.9 - 0.1j
    current = across / impedance
    path = tmp_path / "model_filter_code4.txt"
    ones = np.ones(frequency.size)
    write_table(path, ["frequency", "v(in)", "v(in)", "v(out)", "v(out)", "v(n)", "v(n)", "i(vx1b)", "i(vx1b)"],
                [frequency, ones, 0 * ones, ones, 0 * ones, 0.1 * ones, 0.1 * ones, current.real, current.imag])
    found, capacitance, error = plots.multiplier(str(path))
    at = np.argmin(np.abs(found - 10e3))
    lag = 2 * math.pi * found[at] * 550.0 * 1e-9
    assert capacitance[at] == pytest.approx(1e-9 / math.sqrt(1 + lag**2), rel=1e-6)
    assert error[at] == pytest.approx(math.degrees(math.atan(lag)), abs=1e-4)


def test_transistor_thd_sorted_by_amplitude(tmp_path):
    time = np.arange(0, 1.5e-3, 0.25e-6)
    for index, peak in enumerate([1.0, 0.3]):
        drive = peak * np.sin(2 * math.pi * 2e3 * time)
        write_table(tmp_path / f"model_distortion{index}.txt", ["time", "v(out)"],
                    [time, 1.1 + drive - 0.04 * drive**3])
    vpp, thd = plots.transistor_thd(str(tmp_path))
    assert vpp == pytest.approx([2 * (0.3 - 0.03 * 0.3**3), 2 * (1.0 - 0.03)], rel=1e-4)
    assert thd[1] == pytest.approx(20 * math.log10(0.01 / 0.97), abs=0.02)


def test_sweep_csv_needs_its_corner_and_every_point(tmp_path):
    path = tmp_path / "sweep.csv"
    body = "requested_vpp,output_vpp,gain_db,thd_db,hd2_dbc,hd3_dbc,status\n"
    good = "0.1,0.1,0,-90,-90,-120,ok\n1,1,0,-60,-61,-70,ok\n"
    path.write_text("# corner: slow\n" + body + good)
    corner, vpp, thd = plots.read_sweep(str(path))
    assert corner == "slow" and list(vpp) == [0.1, 1.0] and list(thd) == [-90.0, -60.0]
    path.write_text(body + good)
    with pytest.raises(MeasureError):
        plots.read_sweep(str(path))
    path.write_text("# corner: slow\n" + body + good + "2,,,,,,not a number\n")
    with pytest.raises(MeasureError):
        plots.read_sweep(str(path))
    with pytest.raises(MeasureError):
        plots.read_sweep(str(tmp_path / "absent.csv"))


def test_plots_name_what_is_missing(tmp_path, capsys):
    signoff = tmp_path / "spec"
    folder = signoff / "model" / "tt"
    folder.mkdir(parents=True)
    frequency = np.logspace(1, math.log10(2e6), 341)
    ones = np.ones(frequency.size)
    for code in range(7):
        response = lowpass(frequency, 9e3 + 300 * code)
        write_table(folder / f"model_filter_code{code}.txt",
                    ["frequency", "v(in)", "v(in)", "v(out)", "v(out)"],
                    [frequency, ones, 0 * ones, response.real, response.imag])
    code = plots.main(["--signoff", str(signoff), "--sweep", str(tmp_path / "sweep.csv"),
                       "--out", str(tmp_path / "out"), "--corners", "tt"])
    assert code != 0
    error = capsys.readouterr().err
    assert os.path.join(str(folder), "model_filter_code7.txt") in error
    assert str(tmp_path / "sweep.csv") in error
    assert os.path.join(str(signoff), "psrr", "tt") in error
    assert not (tmp_path / "out" / "response.png").exists()
