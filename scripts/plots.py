"""Datasheet figures from the folders of a sign-off run and the model's amplitude sweep."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, best_code, f0_and_q, read_table, thd_db, tone  # noqa: E402
import model_fit  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "C0", "slow": "C1", "fast": "C2"}
CODES = range(8)
TARGET_F0 = 10e3
F0_SEARCH_TOP = 100e3
TONE = 2e3
PERIODS = 2
LIMIT_THD_DB = -40.0
LIMIT_PSRR_DB = 40.0
PSRR_BAND = (100.0, 20e3)
MULTIPLIER_BAND = (200.0, 20e3)
TRANSISTORS = "transistors with the extracted core"


# sign-off folders

def run_folder(signoff, bench, corner):
    path = os.path.join(signoff, bench, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no such folder")
    return path


def filter_response(path):
    table = read_table(path)
    return table["frequency"], table.complex("v(out)") / table.complex("v(in)")


def choose_code(responses, target=TARGET_F0):
    """The code whose f0 (searched up to 100 kHz) lies nearest the target, and f0 at every code."""
    f0_by_code = {}
    for code, (frequency, response) in responses.items():
        inside = np.asarray(frequency) <= F0_SEARCH_TOP
        f0_by_code[code] = f0_and_q(np.asarray(frequency)[inside], np.asarray(response)[inside])[0]
    return best_code(f0_by_code, target), f0_by_code


def multiplier(path):
    """C_eff in farads and the phase error of Z = (v(in) - v(n)) / i(vx1b) in degrees."""
    table = read_table(path)
    frequency = table["frequency"]
    impedance = (table.complex("v(in)") - table.complex("v(n)")) / table.complex("i(vx1b)")
    capacitance = 1 / (2 * math.pi * frequency * np.abs(impedance))
    return frequency, capacitance, np.abs(np.degrees(np.angle(impedance)) + 90)


def transistor_thd(folder):
    """Output Vpp and THD of every model_distortion record in the folder, by rising amplitude."""
    paths = glob.glob(os.path.join(folder, "model_distortion*.txt"))
    paths = [path for path in paths if re.fullmatch(r"model_distortion\d+\.txt", os.path.basename(path))]
    if not paths:
        raise MeasureError(f"{folder}: no model_distortion*.txt")
    points = []
    for path in paths:
        table = read_table(path)
        time, out = table["time"], table["v(out)"]
        points.append((2 * tone(time, out, TONE, PERIODS), thd_db(time, out, TONE, PERIODS)))
    points.sort()
    return np.array([vpp for vpp, _ in points]), np.array([thd for _, thd in points])


def read_sweep(path):
    """Corner and rows (output Vpp, THD) of the sweep CSV; a point that failed there fails here."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    corner = None
    header = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                found = re.fullmatch(r"#\s*corner:\s*(\S+)", line)
                if found:
                    corner = found.group(1)
                continue
            fields = line.split(",")
            if header is None:
                header = fields
                if "output_vpp" not in header or "thd_db" not in header or "status" not in header:
                    raise MeasureError(f"{path}:{number}: no output_vpp, thd_db and status columns")
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            row = dict(zip(header, fields))
            if row["status"] != "ok":
                raise MeasureError(f"{path}:{number}: point not measured ({row['status']})")
            try:
                rows.append((float(row["output_vpp"]), float(row["thd_db"])))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if corner is None or corner == "unknown":
        raise MeasureError(f"{path}: no corner line")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    rows.sort()
    return corner, np.array([vpp for vpp, _ in rows]), np.array([thd for _, thd in rows])


# figures

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if rows == 1:
        page, axes = plt.subplots(figsize=(8, 5), dpi=100)
    else:
        page, axes = plt.subplots(rows, 1, figsize=(8, 6), dpi=100, sharex=True)
    return plt, page, axes


def finish(plt, page, path, caption):
    page.text(0.01, 0.01, caption, fontsize=7, color="dimgray")
    page.tight_layout(rect=(0, 0.03, 1, 1))
    page.savefig(path)
    plt.close(page)


def response_plot(signoff, corners, path):
    plt, page, axes = figure()
    for corner in corners:
        folder = run_folder(signoff, "model", corner)
        responses = {code: filter_response(os.path.join(folder, f"model_filter_code{code}.txt")) for code in CODES}
        code, f0_by_code = choose_code(responses)
        frequency, response = responses[code]
        parameters = model_fit.read_parameters(os.path.join(folder, "rudbiq_params.json"))
        inside = (frequency >= 100) & (frequency <= 2e6)
        modelled = model_fit.response(frequency[inside], parameters, code)
        color = COLORS.get(corner)
        axes.semilogx(frequency[inside], 20 * np.log10(np.abs(response[inside])), color=color,
                      label=f"{corner}, code {code}, f0 {f0_by_code[code] / 1e3:.2f} kHz")
        axes.semilogx(frequency[inside], 20 * np.log10(np.abs(modelled)), "--", color=color, linewidth=1,
                      label=f"{corner}, code {code}, model")
        print(f"plots: response {corner} code {code}, f0 {f0_by_code[code]:.1f} Hz")
    axes.set_xlim(100, 2e6)
    axes.set_ylim(-100, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|OUT / IN| (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Response at the code nearest 10 kHz, {TRANSISTORS} (solid) and model (dashed)", fontsize=10)
    finish(plt, page, path, f"Sign-off run {os.path.relpath(signoff)}, model bench AC")


def multiplier_plot(signoff, corners, path):
    plt, page, (upper, lower) = figure(2)
    for corner in corners:
        folder = run_folder(signoff, "model", corner)
        frequency, capacitance, error = multiplier(os.path.join(folder, f"model_filter_code{model_fit.NOMINAL_CODE}.txt"))
        inside = (frequency >= 100) & (frequency <= 100e3)
        upper.semilogx(frequency[inside], capacitance[inside] * 1e9, color=COLORS.get(corner), label=corner)
        lower.semilogx(frequency[inside], error[inside], color=COLORS.get(corner), label=corner)
    for axes in (upper, lower):
        axes.axvspan(*MULTIPLIER_BAND, color="gray", alpha=0.12)
        axes.grid(True, which="both", alpha=0.3)
    upper.set_ylabel("C_eff (nF)")
    lower.set_ylabel("phase error (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_xlim(100, 100e3)
    upper.legend(fontsize=8)
    upper.set_title(f"Multiplier at code 4, {TRANSISTORS}, band 200 Hz to 20 kHz shaded", fontsize=10)
    finish(plt, page, path, f"Sign-off run {os.path.relpath(signoff)}, model bench AC")


def thd_plot(signoff, sweep_path, path):
    corner, sweep_vpp, sweep_thd = read_sweep(sweep_path)
    vpp, thd = transistor_thd(run_folder(signoff, "model", corner))
    plt, page, axes = figure()
    axes.plot(sweep_vpp, sweep_thd, "-", color="C0", label=f"model, {corner}")
    axes.plot(vpp, thd, "o", color="C3", label=f"{TRANSISTORS}, {corner}")
    axes.axhline(LIMIT_THD_DB, color="gray", linewidth=1)
    axes.text(sweep_vpp[0], LIMIT_THD_DB + 1.5, "1 % THD", color="gray", fontsize=8)
    axes.set_xscale("log")
    axes.set_xlabel("output amplitude (Vpp)")
    axes.set_ylabel("THD at 2 kHz (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(f"THD at 2 kHz, corner {corner}", fontsize=10)
    finish(plt, page, path, f"Model sweep {os.path.relpath(sweep_path)}; transistor points from sign-off run "
                            f"{os.path.relpath(signoff)}, model bench")


def noise_plot(signoff, corners, path):
    plt, page, axes = figure()
    for corner in corners:
        folder = run_folder(signoff, "model", corner)
        table = read_table(os.path.join(folder, "model_noise.txt"))
        frequency, density = table["frequency"], table["onoise_spectrum"]
        parameters = model_fit.read_parameters(os.path.join(folder, "rudbiq_params.json"))
        inside = (frequency >= 10) & (frequency <= 100e3)
        axes.loglog(frequency[inside], density[inside] * 1e9, color=COLORS.get(corner), label=corner)
        axes.loglog(frequency[inside], model_fit.model_noise_density(frequency[inside], parameters) * 1e9, "--",
                    color=COLORS.get(corner), linewidth=1, label=f"{corner}, model")
    axes.set_xlim(10, 100e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Output noise density at code 4, {TRANSISTORS} (solid) and model (dashed)", fontsize=10)
    finish(plt, page, path, f"Sign-off run {os.path.relpath(signoff)}, model bench .noise")


def psrr_plot(signoff, corners, path):
    plt, page, axes = figure()
    for corner in corners:
        table = read_table(os.path.join(run_folder(signoff, "psrr", corner), "psrr_curve.txt"))
        frequency, rejection = table["frequency"], table["rejection"]
        inside = (frequency >= 100) & (frequency <= 1e6)
        axes.semilogx(frequency[inside], rejection[inside], color=COLORS.get(corner), label=corner)
    axes.hlines(LIMIT_PSRR_DB, *PSRR_BAND, color="C3", linewidth=2, label="limit, 100 Hz to 20 kHz")
    axes.fill_between(PSRR_BAND, 0, LIMIT_PSRR_DB, color="C3", alpha=0.08)
    axes.set_xlim(100, 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Supply rejection at OUT, {TRANSISTORS}", fontsize=10)
    finish(plt, page, path, f"Sign-off run {os.path.relpath(signoff)}, psrr bench")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/rudbiq/spec")
    parser.add_argument("--sweep", default="doc/sweep.csv")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)

    if not os.path.isdir(args.signoff):
        print(f"plots: {args.signoff}: no such folder", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    drawn = [
        ("response.png", lambda path: response_plot(args.signoff, args.corners, path)),
        ("multiplier.png", lambda path: multiplier_plot(args.signoff, args.corners, path)),
        ("thd.png", lambda path: thd_plot(args.signoff, args.sweep, path)),
        ("noise.png", lambda path: noise_plot(args.signoff, args.corners, path)),
        ("psrr.png", lambda path: psrr_plot(args.signoff, args.corners, path)),
    ]

    # every figure is tried, so one missing file does not hide the others
    failed = 0
    for name, draw in drawn:
        path = os.path.join(args.out, name)
        if os.path.exists(path):
            os.remove(path)
        try:
            draw(path)
            print(f"plots: wrote {path}")
        except MeasureError as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
