import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import model
import model_fit
import model_records
from measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

KNOWN = {
    "C_MUL": 1.0e-9, "R_MUL": 550.0, "C_F": 200e-12,
    "G_M2": 53e-6, "TAU_A": 12e-6, "F_POLE": 400e3, "Q_POLE": 1.2, "G_N": 0.7e-6, "C_N": 0.2e-12,
    "TRIM_STEP": 1 / 1.06, "GAIN": 1.0, "OFFSET": 0.0, "VCM_SHARE": 1 / 3,
    "A2": 0.0, "A3": 0.0, "V_LOW": 0.08, "V_HIGH": 0.9, "KNEE": 0.03,
    "NOISE_WHITE": 4e-21, "NOISE_CORNER": 600.0,
}


def grid(low=100.0, high=2e6, points=201):
    return np.logspace(math.log10(low), math.log10(high), points)


# inductor

def test_inductor_fit_recovers_known_admittance():
    frequency = grid()
    fitted = model_fit.fit_inductor(frequency, model_fit.inductor_admittance(frequency, KNOWN))
    for key in ("G_M2", "TAU_A", "F_POLE", "Q_POLE"):
        assert fitted[key] == pytest.approx(KNOWN[key], rel=0.04), key
    assert fitted["G_N"] == pytest.approx(KNOWN["G_N"], rel=0.1)
    assert fitted["C_N"] == pytest.approx(KNOWN["C_N"], rel=0.1)


def test_inductor_fit_rejects_negative_resistance():
    frequency = grid()
    with pytest.raises(MeasureError):
        model_fit.fit_inductor(frequency, -model_fit.inductor_admittance(frequency, KNOWN))


def test_trim_step_from_inductance_in_both_orders():
    codes = list(range(8))
    inductance = [0.22 * (1 / 1.06) ** (2 * (code - 4)) for code in codes]
    assert model_fit.fit_trim_step(codes, inductance) == pytest.approx(1 / 1.06, rel=1e-6)
    assert model_fit.fit_trim_step(codes[::-1], inductance[::-1]) == pytest.approx(1 / 1.06, rel=1e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_trim_step(codes, [-value for value in inductance])


def test_multiplier_from_series_rc():
    frequency = grid()
    impedance = 550.0 + 1 / (2j * math.pi * frequency * 1e-9)
    capacitance, resistance = model_fit.multiplier_at(frequency, impedance, 10e3)
    assert capacitance == pytest.approx(1e-9, rel=1e-3)
    assert resistance == pytest.approx(550.0, rel=1e-3)
    with pytest.raises(MeasureError):
        model_fit.multiplier_at(frequency, np.conj(impedance), 10e3)
    with pytest.raises(MeasureError):
        model_fit.multiplier_at(frequency, impedance, 10e6)


def test_response_is_the_series_rlc_without_parasitics():
    plain = dict(KNOWN, R_MUL=0.0, F_POLE=0.0, G_N=0.0, C_N=0.0)
    inductance = plain["TAU_A"] / plain["G_M2"]
    total = plain["C_MUL"] + plain["C_F"]
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * total))
    value = model_fit.response([1.0, f0], plain)
    assert abs(value[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(value[1]) == pytest.approx(plain["G_M2"] * math.sqrt(inductance / total), rel=1e-6)
    assert np.angle(value[1], deg=True) == pytest.approx(-90.0, abs=1e-6)


# output stage

def test_output_stage_limits_at_both_rails():
    out = model_fit.output_stage(np.array([-3.0, 0.0, 3.0]), 1.1, 3.3, KNOWN)
    assert out[0] == pytest.approx(0.08, abs=1e-6)
    assert out[1] == pytest.approx(1.1, abs=1e-6)
    assert out[2] == pytest.approx(3.3 - 0.9, abs=1e-6)


def test_swing_fit_recovers_rails_and_knee():
    drive = np.arange(-0.3, 3.3, 0.005)
    truth = dict(KNOWN, V_LOW=0.09, V_HIGH=0.85, KNEE=0.02)
    out = model_fit.output_stage(drive - 1.1, 1.1, 3.3, truth)
    fitted = model_fit.fit_swing(drive, out, 1.1, 3.3)
    assert fitted["GAIN"] == pytest.approx(1.0, rel=1e-3)
    assert fitted["V_LOW"] == pytest.approx(0.09, abs=3e-3)
    assert fitted["V_HIGH"] == pytest.approx(0.85, abs=3e-3)
    assert fitted["KNEE"] == pytest.approx(0.02, rel=0.1)


def test_swing_fit_needs_both_rails():
    drive = np.arange(0.5, 1.7, 0.005)
    with pytest.raises(MeasureError):
        model_fit.fit_swing(drive, drive, 1.1, 3.3)


@pytest.mark.parametrize("second, third", [(5e-4, 2e-3), (-5e-4, -2e-3), (2e-3, -5e-4), (-2e-3, 5e-4)])
def test_polynomial_fit_recovers_sign_and_size(second, third):
    truth = dict(KNOWN, A2=second, A3=third)
    peaks = np.array([0.3, 0.6, 0.9])
    harmonics = model_fit.stage_harmonics(peaks, 1.5, 3.6, truth)
    fitted = model_fit.fit_distortion(peaks, harmonics, 1.5, 3.6, dict(KNOWN))
    assert fitted["A2"] == pytest.approx(second, rel=0.1)
    assert fitted["A3"] == pytest.approx(third, rel=0.1)


def test_polynomial_fit_needs_three_amplitudes():
    with pytest.raises(MeasureError):
        model_fit.fit_distortion([0.3, 0.6], np.ones((2, 5)), 1.1, 3.3, dict(KNOWN))


# noise

def test_noise_fit_recovers_white_level_and_corner():
    frequency = grid(10, 100e3)
    density = np.sqrt(3e-21 * (1 + 800 / frequency)) * model_fit.noise_transfer(frequency, KNOWN)
    fitted = model_fit.fit_noise(frequency, density, KNOWN)
    assert fitted["NOISE_WHITE"] == pytest.approx(3e-21, rel=1e-3)
    assert fitted["NOISE_CORNER"] == pytest.approx(800, rel=1e-3)
    with pytest.raises(MeasureError):
        model_fit.fit_noise(frequency, -density, KNOWN)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    model_fit.write_parameters(str(tmp_path), KNOWN, 3.3, "test")
    text = (tmp_path / "rudbiq_params.svh").read_text()
    assert "`define RUDBIQ_FILTER .C_MUL(1.000000000e-09)" in text
    assert model_fit.read_parameters(str(tmp_path / "rudbiq_params.json"))["VDD"] == 3.3


def test_parameter_file_refuses_gaps(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.write_parameters(str(tmp_path), dict(KNOWN, C_N=float("nan")), 3.3, "test")
    partial = dict(KNOWN)
    del partial["KNEE"]
    with pytest.raises(MeasureError):
        model_fit.write_parameters(str(tmp_path), partial, 3.3, "test")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(MeasureError):
        model_fit.read_parameters(str(tmp_path / "broken.json"))


# records

def write_record(path, time, vin, vout):
    with open(path, "w") as handle:
        handle.write("time vin vout\n")
        for row in zip(time, vin, vout):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_step_response_of_a_first_order_lag(tmp_path):
    step = 100e-9
    time = np.arange(20000) * step
    tau = 10e-6
    vin = np.where(np.arange(time.size) > 0, 1.01, 1.0)
    # the trapezoidal lag of a step applied after the first sample
    keep = (2 * tau - step) / (2 * tau + step)
    gain = step / (2 * tau + step)
    vout = np.zeros(time.size) + 1.0
    for index in range(1, time.size):
        vout[index] = 1.0 + keep * (vout[index - 1] - 1.0) + gain * (vin[index] + vin[index - 1] - 2.0)
    write_record(tmp_path / "lag.txt", time, vin, vout)
    frequency = np.array([1e3, 15.9155e3, 100e3])
    value = model_records.step_response(str(tmp_path), "lag", frequency)
    expected = 1 / (1 + 2j * math.pi * frequency * tau)
    assert np.allclose(value, expected, rtol=2e-3)


def test_step_response_needs_a_step(tmp_path):
    time = np.arange(100) * 1e-7
    write_record(tmp_path / "flat.txt", time, np.ones(100), np.ones(100))
    with pytest.raises(MeasureError):
        model_records.step_response(str(tmp_path), "flat", [1e3])


def test_one_percent_point_in_both_orders():
    amplitudes = [0.5, 0.8, 1.0, 1.1]
    thd = [-70.0, -50.0, -44.0, -36.0]
    expected = math.exp(math.log(1.0) + 0.5 * (math.log(1.1) - math.log(1.0)))
    assert model_records.one_percent_point(amplitudes, thd) == pytest.approx(expected, rel=1e-9)
    assert model_records.one_percent_point(amplitudes[::-1], thd[::-1]) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasureError):
        model_records.one_percent_point(amplitudes, [-70.0, -60.0, -55.0, -50.0])


@pytest.mark.parametrize("spur_db", [-70.0, -55.0])
def test_two_tone_finds_the_largest_spur(tmp_path, spur_db):
    time = np.arange(0, 2e-3, 1e-6)
    tones = 0.2 * np.sin(2 * math.pi * 4e3 * time) + 0.2 * np.sin(2 * math.pi * 5e3 * time)
    spur = 0.2 * 10 ** (spur_db / 20)
    # the smaller spur comes first, so a picker of the first line would fail
    out = 1.1 + tones + spur / 3 * np.sin(2 * math.pi * 3e3 * time) + spur * np.sin(2 * math.pi * 6e3 * time)
    write_record(tmp_path / "two.txt", time, np.zeros(time.size), out)
    _, _, sfdr = model_records.two_tone(str(tmp_path), "two", 500.0, 8, 10, 20e3)
    assert sfdr == pytest.approx(-spur_db, abs=0.05)


def test_welch_density_of_white_noise(tmp_path):
    generator = np.random.default_rng(7)
    spacing = 1e-6
    density = 1e-6
    sigma = density / math.sqrt(2 * spacing)
    time = np.arange(200000) * spacing
    write_record(tmp_path / "noise.txt", time, np.zeros(time.size), generator.normal(0, sigma, time.size))
    frequency, measured = model_records.welch_density(str(tmp_path), "noise", 4e-3)
    inside = (frequency > 1e3) & (frequency < 100e3)
    assert np.sqrt(np.mean(measured[inside] ** 2)) == pytest.approx(density, rel=0.03)
    with pytest.raises(MeasureError):
        model_records.welch_density(str(tmp_path), "noise", 1.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_records.distortion(str(tmp_path), "absent", 2e3)


# decks

def test_filter_deck_sets_every_code_and_reads_the_operating_point_at_code_4():
    text = "\n".join(model.filter_deck("header.spice", "cells.spice", 3.3))
    blocks = text.split("ac dec")[:-1]
    assert len(blocks) == 8
    assert "op" in blocks[4].splitlines()
    assert blocks[6].splitlines()[-3:] == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 3.3", "alter vtrim2 dc = 3.3"]


def test_operating_point_needs_every_value(tmp_path):
    (tmp_path / "model_filter.log").write_text("op_in = 1.1\nop_out = 1.09\n")
    with pytest.raises(MeasureError):
        model.operating_point(str(tmp_path))


# Icarus

def icarus(*arguments, cwd):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    return subprocess.run(list(arguments), cwd=cwd, capture_output=True, text=True)


def test_model_testbench_passes(tmp_path):
    sources = [os.path.join(ROOT, "model", name) for name in ("rudbiq.sv", "rudbiq_tb.sv")]
    compiled = icarus("iverilog", "-g2012", "-o", "tb.vvp", *sources, cwd=tmp_path)
    assert compiled.returncode == 0, compiled.stderr
    result = icarus("vvp", "-n", "tb.vvp", cwd=tmp_path)
    assert result.returncode == 0, result.stdout
    assert "PASS" in result.stdout.splitlines()


def test_model_bench_refuses_a_garbled_job(tmp_path):
    model_fit.write_parameters(str(tmp_path), KNOWN, 3.3, "test")
    job = model_records.Job("bad", 1e-4, 1e-4)
    job.line = lambda: "bad 0.0001 x"
    with pytest.raises(MeasureError):
        model_records.run(str(tmp_path), [job])


def test_model_bench_writes_a_settled_record(tmp_path):
    model_fit.write_parameters(str(tmp_path), KNOWN, 3.3, "test")
    model_records.run(str(tmp_path), [model_records.Job("dc", 1e-3, 1e-5, step=0.1)])
    _, vin, vout = model_records.record(str(tmp_path), "dc")
    assert vin[0] == pytest.approx(1.1, abs=1e-6)
    assert vout[0] == pytest.approx(1.1, abs=1e-4)
