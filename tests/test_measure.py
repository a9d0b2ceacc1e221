import math

import numpy as np
import pytest

from measure import (MeasureError, band_rms, best_code, f0_and_q, overshoot_pct, read_table, thd_db,
                     tone)

CASES = __import__("os").path.join(__import__("os").path.dirname(__file__), "cases")


def biquad(frequency, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return w0**2 / (s**2 + s * w0 / q + w0**2)


# reading wrdata files

def test_reads_transient_columns():
    table = read_table(f"{CASES}/tran_ok.txt")
    assert table.names == ["time", "v(out)"]
    assert table["v(out)"][1] == pytest.approx(0.25)


def test_reads_ac_as_complex():
    table = read_table(f"{CASES}/ac_ok.txt")
    assert table.complex("v(out)")[0] == pytest.approx(0.5 - 0.25j)
    with pytest.raises(MeasureError):
        table.complex("frequency")


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "short_row.txt", "header_only.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/{name}")


def test_unknown_vector_fails():
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/tran_ok.txt")["v(in)"]


# tones and distortion

def sine_record(amplitudes, frequency=2e3, periods=3, points=3000):
    time = np.linspace(0, periods / frequency, points * periods + 1)
    value = 1.1 + sum(a * np.sin(2 * np.pi * (k + 1) * frequency * time + 0.3 * k)
                      for k, a in enumerate(amplitudes))
    return time, value


def test_tone_amplitude():
    time, value = sine_record([0.4, 0.0, 0.004])
    assert tone(time, value, 2e3, 2) == pytest.approx(0.4, rel=1e-4)
    assert tone(time, value, 2e3, 2, harmonic=3) == pytest.approx(0.004, rel=1e-3)


def test_thd_of_known_harmonics():
    time, value = sine_record([0.4, 0.002, 0.004])
    expected = 20 * math.log10(math.hypot(0.002, 0.004) / 0.4)
    assert thd_db(time, value, 2e3, 2) == pytest.approx(expected, abs=0.05)


def test_thd_of_clean_sine_is_low():
    time, value = sine_record([0.4])
    assert thd_db(time, value, 2e3, 2) < -100


def test_record_too_short_fails():
    time, value = sine_record([0.4], periods=1)
    with pytest.raises(MeasureError):
        tone(time, value, 2e3, 2)


def test_overshoot_both_directions():
    time = np.linspace(0, 1e-3, 20001)
    zeta = 1 / (2 * 0.71)
    wn = 2 * np.pi * 10e3
    wd = wn * math.sqrt(1 - zeta**2)
    edge = 0.1e-3
    after = np.clip(time - edge, 0, None)
    step = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * after))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    rising = 0.7 + 0.8 * step
    falling = 1.5 - 0.8 * step
    assert overshoot_pct(time, rising, edge, 0.9e-3) == pytest.approx(expected, rel=0.01)
    assert overshoot_pct(time, falling, edge, 0.9e-3) == pytest.approx(expected, rel=0.01)


def test_overshoot_needs_a_step():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        overshoot_pct(time, np.ones_like(time), 0.1e-3, 0.9e-3)


# f0, Q and trim choice

@pytest.mark.parametrize("f0,q", [(10e3, 0.71), (8.2e3, 1.4), (12e3, 0.5)])
def test_f0_and_q_of_a_biquad(f0, q):
    frequency = np.logspace(1, 5, 401)
    found_f0, found_q = f0_and_q(frequency, biquad(frequency, f0, q))
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)


def test_f0_ignores_sign_of_response():
    frequency = np.logspace(1, 5, 401)
    found_f0, found_q = f0_and_q(frequency, -biquad(frequency, 10e3, 0.71))
    assert found_f0 == pytest.approx(10e3, rel=2e-3)
    assert found_q == pytest.approx(0.71, rel=5e-3)


def test_leading_phase_fails():
    frequency = np.logspace(1, 5, 401)
    highpass = 1 / biquad(frequency, 10e3, 0.71)
    with pytest.raises(MeasureError):
        f0_and_q(frequency, highpass)


def test_best_code_both_orders():
    assert best_code({0: 9000.0, 1: 9900.0, 2: 10200.0}, 10e3) == 1
    assert best_code({2: 10200.0, 1: 9900.0, 0: 9000.0}, 10e3) == 1
    assert best_code({0: 10150.0, 1: 9800.0}, 10e3) == 0
    assert best_code({1: 9800.0, 0: 10150.0}, 10e3) == 0


def test_best_code_needs_data():
    with pytest.raises(MeasureError):
        best_code({}, 10e3)


# noise integration

def test_band_rms_of_flat_density():
    frequency = np.logspace(1, 5, 81)
    density = np.full_like(frequency, 40e-9)
    assert band_rms(frequency, density, 100, 20e3) == pytest.approx(40e-9 * math.sqrt(19900), rel=1e-3)


def test_band_rms_of_sloped_density():
    frequency = np.logspace(1, 5, 2001)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-6 * math.sqrt(math.log(20e3 / 100))
    assert band_rms(frequency, density, 100, 20e3) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("low,high", [(5, 20e3), (100, 2e5), (20e3, 100)])
def test_band_outside_data_fails(low, high):
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(MeasureError):
        band_rms(frequency, np.ones_like(frequency), low, high)


def test_negative_density_fails():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(MeasureError):
        band_rms(frequency, -np.ones_like(frequency), 100, 20e3)
