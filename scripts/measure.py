"""Waveform and response measurements for the RUDBIQ benches."""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    """Columns of a wrdata file, by name; an AC vector has two columns of one name."""

    def __init__(self, names, data):
        self.names = names
        self.data = data

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasureError(f"no vector {name}")
        return self.data[:, self.names.index(name)]

    def complex(self, name):
        if name not in self.names:
            raise MeasureError(f"no vector {name}")
        index = self.names.index(name)
        if index + 1 >= len(self.names) or self.names[index + 1] != name:
            raise MeasureError(f"vector {name} has no imaginary column")
        return self.data[:, index] + 1j * self.data[:, index + 1]


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return Table(names, data)


def _window(time, value, frequency, periods, end=None):
    """Resample the last whole periods before `end` onto a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise")
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    stop = time[-1] if end is None else end
    start = stop - periods / frequency
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    samples = max(4096, 64 * periods)
    grid = start + np.arange(samples) * (stop - start) / samples
    return grid, np.interp(grid, time, value)


def phasor(time, value, frequency, periods, end=None, harmonic=1):
    """Complex peak amplitude of one harmonic of `frequency` over whole periods, cosine at zero phase."""
    grid, samples = _window(time, value, frequency, periods, end)
    phase = 2 * math.pi * harmonic * frequency * grid
    return 2 * np.mean(samples * np.exp(-1j * phase))


def tone(time, value, frequency, periods, end=None, harmonic=1):
    """Peak amplitude of one harmonic of `frequency` over whole periods."""
    return abs(phasor(time, value, frequency, periods, end, harmonic))


def thd_db(time, value, frequency, periods, harmonics=9, end=None):
    """THD in dB from harmonics 2 to `harmonics` over whole periods."""
    fundamental = tone(time, value, frequency, periods, end)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(tone(time, value, frequency, periods, end, order) ** 2
                for order in range(2, harmonics + 1))
    return 10 * math.log10(max(power, 1e-30) / fundamental**2)


def overshoot_pct(time, value, edge_time, settle_time):
    """Overshoot of a step at `edge_time`, judged against the level at `settle_time`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = np.interp(edge_time, time, value)
    final = np.interp(settle_time, time, value)
    step = final - before
    if abs(step) < 1e-6:
        raise MeasureError("no step")
    inside = (time >= edge_time) & (time <= settle_time)
    excursion = value[inside].max() if step > 0 else value[inside].min()
    return max(0.0, (excursion - final) / step * 100)


def f0_and_q(frequency, response):
    """f0 where the phase is 90 degrees behind its low-frequency value, Q = |H(f0)|/|H(0)|."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    phase = np.unwrap(np.angle(response))
    lag = phase[0] - phase
    above = np.nonzero(lag >= math.pi / 2)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("phase never lags by 90 degrees")
    upper = above[0]
    lower = upper - 1
    share = (math.pi / 2 - lag[lower]) / (lag[upper] - lag[lower])
    log_f0 = math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))
    f0 = math.exp(log_f0)
    magnitude = np.interp(log_f0, np.log(frequency), np.abs(response))
    return f0, magnitude / abs(response[0])


def best_code(f0_by_code, target):
    """The trim code whose f0 lies nearest the target; ties go to the lower code."""
    if not f0_by_code:
        raise MeasureError("no trim code was measured")
    return min(sorted(f0_by_code), key=lambda code: abs(f0_by_code[code] - target))


def band_rms(frequency, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) integrated from `low` to `high`."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is outside the data")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(np.log(grid), np.log(frequency), density**2)
    return math.sqrt(np.trapezoid(power, grid))


def emit(name, value):
    """Print a figure the way signoff reads it."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
