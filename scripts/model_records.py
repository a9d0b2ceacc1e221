"""Running the real-number model in Icarus and reading its records."""

import math
import os
import shutil
import subprocess

import numpy as np

from measure import MeasureError, read_table, thd_db, tone

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = [os.path.join(ROOT, "model", "rudbiq.sv"), os.path.join(ROOT, "model", "rudbiq_bench.sv")]


class Job:
    """One record: IN is VCM plus tones, and a step once `settle` has passed."""

    def __init__(self, name, settle, record, tones=(), step=0.0, code=4, noisy=False, decimate=1):
        self.name = name
        self.settle = settle
        self.record = record
        self.tones = list(tones)
        self.step = step
        self.code = code
        self.noisy = noisy
        self.decimate = decimate

    def line(self):
        fields = [self.name, f"{self.settle:.9g}", f"{self.record:.9g}", str(self.decimate), str(self.code),
                  "1" if self.noisy else "0", f"{self.step:.9g}", str(len(self.tones))]
        for frequency, peak in self.tones:
            fields += [f"{frequency:.9g}", f"{peak:.9g}"]
        return " ".join(fields)


def run(folder, jobs, noisy=False):
    """Compile the model bench against folder/rudbiq_params.svh and run the jobs."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    if not os.path.isfile(os.path.join(folder, "rudbiq_params.svh")):
        raise MeasureError(f"{folder}: no rudbiq_params.svh")
    executable = os.path.join(folder, "rudbiq_bench.vvp")
    command = ["iverilog", "-g2012", "-I", folder, "-o", executable] + SOURCES
    if not noisy:
        # the noisy instance doubles the run time, so it is left out unless a job needs it
        command[1:1] = ["-DRUDBIQ_QUIET"]
    compiled = subprocess.run(command, capture_output=True, text=True)
    _log(folder, "icarus_compile.log", compiled)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog exited {compiled.returncode}, see icarus_compile.log")

    job_file = os.path.join(folder, "model_jobs.txt")
    with open(job_file, "w") as handle:
        handle.write("\n".join(job.line() for job in jobs) + "\n")
    simulated = subprocess.run(["vvp", "-n", executable, f"+jobs={job_file}", f"+out={folder}"],
                               capture_output=True, text=True)
    _log(folder, "icarus_run.log", simulated)
    if simulated.returncode != 0 or "FATAL" in simulated.stdout + simulated.stderr:
        raise MeasureError("vvp failed, see icarus_run.log")
    for job in jobs:
        if not os.path.isfile(os.path.join(folder, f"{job.name}.txt")):
            raise MeasureError(f"the model wrote no record {job.name}")


def _log(folder, name, result):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(result.stdout + result.stderr)


def record(folder, name):
    table = read_table(os.path.join(folder, f"{name}.txt"))
    return table["time"], table["vin"], table["vout"]


def step_response(folder, name, frequency):
    """OUT over IN from a step record, as the transform of the sampled differences."""
    time, vin, vout = record(folder, name)
    change_in = np.diff(vin)
    change_out = np.diff(vout)
    if abs(change_in.sum()) < 1e-6:
        raise MeasureError(f"{name}: no step in the record")
    spacing = np.median(np.diff(time))
    samples = np.arange(change_in.size) * spacing
    kernel = np.exp(-2j * math.pi * np.outer(np.asarray(frequency, dtype=float), samples))
    return (kernel @ change_out) / (kernel @ change_in)


def distortion(folder, name, frequency, periods=2):
    """THD in dB and fundamental peak of OUT over the last whole periods."""
    time, _, vout = record(folder, name)
    return thd_db(time, vout, frequency, periods), tone(time, vout, frequency, periods)


def one_percent_point(amplitudes, thd, limit=-40.0):
    """Output peak at which THD crosses the limit, log-linear between the first pair that brackets it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    order = np.argsort(amplitudes)
    amplitudes, thd = amplitudes[order], thd[order]
    for index in range(1, amplitudes.size):
        if thd[index - 1] <= limit < thd[index]:
            share = (limit - thd[index - 1]) / (thd[index] - thd[index - 1])
            low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
            return math.exp(low + share * (high - low))
    raise MeasureError(f"THD does not cross {limit} dB between {amplitudes[0]:.3g} and {amplitudes[-1]:.3g} V")


def spectrum_lines(time, value, base, count):
    """Peak amplitudes at multiples 1 to `count` of `base` over one period of it."""
    return np.array([tone(time, value, base, 1, harmonic=order) for order in range(1, count + 1)])


def two_tone(folder, name, base, first, second, top):
    """Tone level and the largest other line up to `top` (Hz), in dB, from a two-tone record.

    `first` and `second` are multiples of `base`."""
    time, _, vout = record(folder, name)
    lines = spectrum_lines(time, vout, base, int(top // base))
    carriers = min(lines[first - 1], lines[second - 1])
    others = np.delete(lines, [first - 1, second - 1])
    if carriers <= 0:
        raise MeasureError(f"{name}: no tones")
    spur = max(others.max(), 1e-15)
    return 20 * math.log10(carriers), 20 * math.log10(spur), 20 * math.log10(carriers / spur)


def welch_density(folder, name, segment):
    """One-sided density (V/sqrt(Hz)) of OUT by Welch's method with Hann windows."""
    time, _, vout = record(folder, name)
    spacing = np.median(np.diff(time))
    length = int(round(segment / spacing))
    if length < 16 or vout.size < 2 * length:
        raise MeasureError(f"{name}: record too short for {segment:g} s segments")
    window = np.hanning(length)
    scale = 2 * spacing / np.sum(window**2)
    powers = []
    for start in range(0, vout.size - length + 1, length // 2):
        piece = vout[start:start + length]
        piece = piece - piece.mean()
        powers.append(np.abs(np.fft.rfft(piece * window)) ** 2 * scale)
    frequency = np.fft.rfftfreq(length, spacing)
    return frequency[1:], np.sqrt(np.mean(powers, axis=0))[1:]
