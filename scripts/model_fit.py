"""Parameters of the real-number model from block simulations, and the model's own equations."""

import json
import math
import os

import numpy as np

from measure import MeasureError

STEP_NS = 100.0
NOMINAL_CODE = 4

# flicker of the model's noise current, two relaxation terms a decade from 10 Hz
FLICKER_LOW = 10.0
FLICKER_HIGH = 100e3


# inductor at N

def inductor_admittance(frequency, parameters, code=NOMINAL_CODE):
    """Y_N of the model: G_M2 / ((1 + s TAU_A) P(s)) + G_N + s C_N, scaled by the trim code."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    ratio = parameters["TRIM_STEP"] ** (code - NOMINAL_CODE)
    pair = 1.0
    if parameters["F_POLE"] > 0:
        w = 2 * math.pi * parameters["F_POLE"]
        pair = 1 + s / (w * parameters["Q_POLE"]) + (s / w) ** 2
    gyrator = parameters["G_M2"] / ratio / ((1 + s * parameters["TAU_A"] * ratio) * pair)
    return gyrator + parameters["G_N"] + s * parameters["C_N"]


def series_low(frequency, admittance, low, high):
    """1/g and the sum and product of time constants from Z_N at two low frequencies."""
    impedance = 1 / np.array([_at(frequency, admittance, low), _at(frequency, admittance, high)])
    omega = 2 * math.pi * np.array([low, high])
    # Re Z = (1 - w^2 P) / g and Im Z = w S / g for (1 + s S + s^2 P) / g
    product_over_g = (impedance[0].real - impedance[1].real) / (omega[1] ** 2 - omega[0] ** 2)
    resistance = impedance[0].real + omega[0] ** 2 * product_over_g
    if resistance <= 0:
        raise MeasureError("inductor has no positive series resistance")
    total = float(np.mean(impedance.imag / omega)) / resistance
    return resistance, total, product_over_g / resistance


def fit_inductor(frequency, admittance, low=1e3, high=10e3, band=(20e3, 1.2e6), anchor=10e3):
    """Fit Y_N of the cdta2 bench: the inductor, its pole pair, G_N and C_N.

    The pole pair, G_N and C_N are fitted over `band`, and G_M2 and TAU_A then make the model
    exact at `anchor`, in the passband, so that the fit's error stays out of f0."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    resistance, tau, _ = series_low(frequency, admittance, low, high)
    gyrator = 1 / resistance
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few points for the inductor's pole pair")
    s = 2j * math.pi * frequency[inside]
    measured = admittance[inside]
    s_anchor = 2j * math.pi * anchor
    at_anchor = _at(frequency, admittance, anchor)

    for _ in range(4):
        if tau <= 0 or gyrator <= 0:
            raise MeasureError("inductor fit gives no positive conductance or time constant")
        best = None
        for pole in np.logspace(math.log10(50e3), math.log10(5e6), 120):
            w = 2 * math.pi * pole
            for quality in np.logspace(-1, 1, 61):
                lag = gyrator / ((1 + s * tau) * (1 + s / (w * quality) + (s / w) ** 2))
                # G_N + s C_N by least squares, in relative terms
                columns = np.stack([np.ones(s.size), s], axis=1) / measured[:, None]
                target = (measured - lag) / measured
                matrix = np.concatenate([columns.real, columns.imag])
                vector = np.concatenate([target.real, target.imag])
                solution = np.linalg.lstsq(matrix, vector, rcond=None)[0]
                error = float(np.sum((matrix @ solution - vector) ** 2))
                if best is None or error < best[0]:
                    best = (error, pole, quality, solution[0], solution[1])
        error, pole, quality, shunt, capacitance = best

        # G_M2 / ((1 + s TAU_A) P) = Y - G_N - s C_N at the anchor, one complex equation
        w = 2 * math.pi * pole
        pair = 1 + s_anchor / (w * quality) + (s_anchor / w) ** 2
        rest = 1 / (pair * (at_anchor - shunt - s_anchor * capacitance))
        if rest.real <= 0:
            raise MeasureError("inductor fit gives no positive conductance at the anchor")
        gyrator = 1 / rest.real
        tau = gyrator * rest.imag / abs(s_anchor)

    return {
        "G_M2": gyrator,
        "TAU_A": tau,
        "F_POLE": pole,
        "Q_POLE": quality,
        "G_N": shunt,
        "C_N": capacitance,
        "inductor_fit_rms": math.sqrt(error / (2 * np.count_nonzero(inside))),
    }


def fit_trim_step(codes, inductance):
    """Geometric step of L over the codes; L goes as the square of the Ra and R_deg scale."""
    codes = np.asarray(codes, dtype=float)
    inductance = np.asarray(inductance, dtype=float)
    if codes.size < 2 or np.any(inductance <= 0):
        raise MeasureError("need a positive inductance at two codes or more")
    slope = np.polyfit(codes, np.log(inductance), 1)[0]
    return math.exp(slope / 2)


def _at(frequency, values, point):
    frequency = np.asarray(frequency, dtype=float)
    if point < frequency[0] or point > frequency[-1]:
        raise MeasureError(f"{point:g} Hz is outside the data")
    logs = np.log(frequency)
    return complex(np.interp(math.log(point), logs, np.real(values)),
                   np.interp(math.log(point), logs, np.imag(values)))


def capacitance_at(frequency, admittance, point):
    return _at(frequency, admittance, point).imag / (2 * math.pi * point)


def multiplier_at(frequency, impedance, point):
    """C_mul and its series loss from Z = R + 1/(s C) at one frequency."""
    z = _at(frequency, impedance, point)
    if z.imag >= 0:
        raise MeasureError("multiplier impedance is not capacitive")
    return -1 / (2 * math.pi * point * z.imag), z.real


# whole model, small signal

def response(frequency, parameters, code=NOMINAL_CODE):
    """OUT over IN of the linear model."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    across = s * parameters["C_F"] + 1 / (parameters["R_MUL"] + 1 / (s * parameters["C_MUL"]))
    load = inductor_admittance(frequency, parameters, code)
    return parameters["GAIN"] * load / (across + load)


def noise_transfer(frequency, parameters, code=NOMINAL_CODE):
    """|OUT| for a unit current into N."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    across = s * parameters["C_F"] + 1 / (parameters["R_MUL"] + 1 / (s * parameters["C_MUL"]))
    return np.abs(parameters["GAIN"] / (across + inductor_admittance(frequency, parameters, code)))


# output stage

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def output_stage(deviation, common, supply, parameters):
    """OUT for a deviation from VCM, as the model computes it."""
    d = np.asarray(deviation, dtype=float)
    p = d + parameters["A2"] * d**2 + parameters["A3"] * d**3
    upper = supply - parameters["V_HIGH"] - common
    lower = parameters["V_LOW"] - common
    knee = parameters["KNEE"]
    return common + p - knee * softplus((p - upper) / knee) + knee * softplus((lower - p) / knee)


def fit_swing(drive, out, common, supply):
    """GAIN, V_LOW, V_HIGH and KNEE from the difference amplifier's DC transfer at unity gain."""
    drive = np.asarray(drive, dtype=float)
    out = np.asarray(out, dtype=float)
    if drive.size < 20 or np.any(np.diff(drive) <= 0):
        raise MeasureError("DC sweep must rise over 20 points or more")
    middle = np.abs(drive - common) < 0.3
    if np.count_nonzero(middle) < 5:
        raise MeasureError("DC sweep does not cover VCM")
    gain = np.polyfit(drive[middle] - common, out[middle], 1)[0]
    bottom, top = out.min(), out.max()
    ends = [drive < drive[0] + 0.1, drive > drive[-1] - 0.1]
    if not bottom < common < top or any(abs(np.polyfit(drive[end], out[end], 1)[0]) > 0.2 for end in ends):
        raise MeasureError("DC sweep does not reach both rails")

    base = {"A2": 0.0, "A3": 0.0}
    deviation = gain * (drive - common)
    low_side = drive < common
    high_side = ~low_side
    best = None
    for knee in np.logspace(math.log10(2e-3), math.log10(0.2), 60):
        for low in np.linspace(bottom - 0.1, bottom + 0.1, 81):
            trial = dict(base, V_LOW=low, V_HIGH=supply - top, KNEE=knee)
            error = np.sum((output_stage(deviation[low_side], common, supply, trial) - out[low_side]) ** 2)
            if best is None or error < best[0]:
                best = (error, knee, low)
    knee, low = best[1], best[2]
    best = None
    for high in np.linspace(supply - top - 0.1, supply - top + 0.1, 81):
        trial = dict(base, V_LOW=low, V_HIGH=high, KNEE=knee)
        error = np.sum((output_stage(deviation[high_side], common, supply, trial) - out[high_side]) ** 2)
        if best is None or error < best[0]:
            best = (error, high)
    return {"GAIN": float(gain), "V_LOW": float(low), "V_HIGH": float(best[1]), "KNEE": float(knee)}


def stage_harmonics(peak, common, supply, parameters, harmonics=5, points=512):
    """Harmonics 1 to `harmonics` (complex, peak volts) of the output stage driven by a sine."""
    phase = 2 * math.pi * np.arange(points) / points
    deviation = np.asarray(peak, dtype=float)[..., None] * np.sin(phase) + parameters.get("OFFSET", 0.0)
    out = output_stage(deviation, common, supply, parameters)
    return (np.fft.rfft(out, axis=-1) / points * 2)[..., 1:harmonics + 1]


def aligned(harmonics):
    """Harmonics turned so that the fundamental has zero phase, which leaves a static stage's signs."""
    harmonics = np.asarray(harmonics, dtype=complex)
    turn = np.abs(harmonics[..., :1]) / harmonics[..., :1]
    return harmonics * turn ** np.arange(1, harmonics.shape[-1] + 1)


def fit_distortion(peaks, measured, common, supply, parameters, floor_db=-110.0):
    """A2, A3, V_LOW and KNEE from the harmonics of several transient amplitudes.

    `measured` holds, per amplitude, the output's complex harmonics 1 to 5 in volts. The swing
    from the DC transfer is the start, since the filter at 2 kHz clips more softly than the
    amplifier alone at slow. Sizes come from the levels in dB, and where a sign leaves the levels
    alone, the harmonics aligned to the fundamental choose it."""
    peaks = np.asarray(peaks, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if peaks.size < 3 or measured.shape != (peaks.size, 5):
        raise MeasureError("need harmonics 1 to 5 at three amplitudes or more")
    floor = 10 ** (floor_db / 20)
    target = 20 * np.log10(np.maximum(np.abs(measured[:, 1:] / measured[:, :1]), floor))
    target_aligned = aligned(measured)[:, 1:3] / np.abs(measured[:, :1])
    sizes = np.logspace(-6, -1, 41)
    grid = np.concatenate([-sizes[::-1], [0.0], sizes])

    def level_error(trial):
        model = stage_harmonics(peaks, common, supply, trial)
        level = 20 * np.log10(np.maximum(np.abs(model[:, 1:] / model[:, :1]), floor))
        return float(np.sum((level - target) ** 2))

    def sign_error(trial):
        model = stage_harmonics(peaks, common, supply, trial)
        return float(np.sum(np.abs(aligned(model)[:, 1:3] / np.abs(model[:, :1]) - target_aligned) ** 2))

    state = dict(parameters, A2=0.0, A3=0.0)
    for _ in range(3):
        # polynomial, swing held
        best = min((level_error(dict(state, A2=second, A3=third)), second, third)
                   for second in grid for third in grid)
        for scale in (0.3, 0.1):
            _, second, third = best
            span2, span3 = (3 * scale * max(abs(value), 1e-6) for value in (second, third))
            for trial2 in second + span2 * np.linspace(-1, 1, 13):
                for trial3 in third + span3 * np.linspace(-1, 1, 13):
                    best = min(best, (level_error(dict(state, A2=trial2, A3=trial3)), trial2, trial3))
        error, second, third = best
        variants = [dict(state, A2=sign2 * abs(second), A3=sign3 * abs(third))
                    for sign2 in (1, -1) for sign3 in (1, -1)]
        errors = [level_error(variant) for variant in variants]
        # levels within 0.1 dB rms of the best leave the sign to the phasors
        close = [variant for variant, value in zip(variants, errors) if value <= min(errors) + 0.01 * target.size]
        state = min(close, key=sign_error)

        # low rail and knee, polynomial held
        best = min((level_error(dict(state, V_LOW=low, KNEE=knee)), low, knee)
                   for low in state["V_LOW"] + np.linspace(-0.06, 0.06, 25)
                   for knee in state["KNEE"] * np.logspace(-0.6, 0.6, 13))
        state = dict(state, V_LOW=best[1], KNEE=best[2])

    error = level_error(state)
    return {"A2": float(state["A2"]), "A3": float(state["A3"]), "V_LOW": float(state["V_LOW"]),
            "KNEE": float(state["KNEE"]), "distortion_fit_rms_db": math.sqrt(error / target.size)}


# noise

def fit_noise(frequency, density, parameters, band=(100.0, 20e3)):
    """White level (A^2/Hz) and flicker corner of a current at N that gives the output density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4 or np.any(density[inside] <= 0):
        raise MeasureError("no usable noise density in the band")
    current = (density[inside] / noise_transfer(frequency[inside], parameters)) ** 2
    # current = W + W fc / f, fitted in relative terms
    columns = np.stack([np.ones(current.size), 1 / frequency[inside]], axis=1) / current[:, None]
    white, flicker = np.linalg.lstsq(columns, np.ones(current.size), rcond=None)[0]
    if white <= 0:
        raise MeasureError("noise fit gives no white level")
    return {"NOISE_WHITE": float(white), "NOISE_CORNER": float(max(flicker, 0.0) / white)}


def model_noise_density(frequency, parameters):
    """Output density of the model's noise current, flicker as its relaxation terms sum it."""
    frequency = np.asarray(frequency, dtype=float)
    corners = FLICKER_LOW * 10 ** (np.arange(9) / 2)
    share = 2 * math.log(math.sqrt(10)) / math.pi
    flicker = sum(share * parameters["NOISE_CORNER"] / corner / (1 + (frequency / corner) ** 2)
                  for corner in corners)
    return np.sqrt(parameters["NOISE_WHITE"] * (1 + flicker)) * noise_transfer(frequency, parameters)


# parameter file

FILTER_KEYS = ["C_MUL", "R_MUL", "C_F", "G_M2", "TAU_A", "F_POLE", "Q_POLE", "G_N", "C_N", "TRIM_STEP",
               "GAIN", "OFFSET", "VCM_SHARE", "A2", "A3", "V_LOW", "V_HIGH", "KNEE"]
NOISE_KEYS = ["NOISE_WHITE", "NOISE_CORNER"]


def write_parameters(folder, parameters, vdd, title):
    """rudbiq_params.svh for Icarus and rudbiq_params.json for the scripts."""
    missing = [key for key in FILTER_KEYS + NOISE_KEYS if key not in parameters]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    for key in FILTER_KEYS + NOISE_KEYS:
        if not math.isfinite(parameters[key]):
            raise MeasureError(f"model parameter {key} is not finite")
    filter_list = ", ".join(f".{key}({parameters[key]:.9e})" for key in FILTER_KEYS)
    noise_list = ", ".join(f".{key}({parameters[key]:.9e})" for key in NOISE_KEYS)
    lines = [
        f"// {title}",
        "// written by scripts/model.py",
        f"`define RUDBIQ_VDD {vdd:.6g}",
        f"`define RUDBIQ_STEP_NS {STEP_NS:.1f}",
        f"`define RUDBIQ_FILTER {filter_list}, .STEP_NS({STEP_NS:.1f})",
        f"`define RUDBIQ_NOISE {noise_list}, .SEED(1)",
    ]
    with open(os.path.join(folder, "rudbiq_params.svh"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "rudbiq_params.json"), "w") as handle:
        json.dump(dict(parameters, VDD=vdd, title=title), handle, indent=1, sort_keys=True)


def read_parameters(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        try:
            parameters = json.load(handle)
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
    missing = [key for key in FILTER_KEYS + NOISE_KEYS + ["VDD"] if key not in parameters]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return parameters
