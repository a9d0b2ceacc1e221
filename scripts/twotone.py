"""Two-tone records of the RUDBIQ model: in-band IM3 and SFDR, and the in-band product of two blockers."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402
import model_records  # noqa: E402
import sweep  # noqa: E402

BASE = 500.0
TOP = 20e3
SETTLE = 1e-3
FLOOR = 1e-15

IN_BAND = (4e3, 5e3)
IN_BAND_LEVELS = np.geomspace(0.05, 0.5, 8)
BLOCKERS = (150e3, 295e3)
BLOCKER_LEVELS = np.linspace(0.1, 0.5, 5)
PROBE = (3e3, 0.05)
PRODUCT = 5e3
SHOWN_LEVEL = 0.2

COLUMNS = ["case", "drive_v_peak", "tone_dbv", "im3_lower_dbc", "im3_upper_dbc", "im3_worst_dbc", "sfdr_db",
           "spur_hz", "im3_5k_dbc", "im3_5k_v", "status"]


# spectrum lines

def spectrum(time, value, base=BASE, top=TOP):
    """Frequencies and peak amplitudes of the lines at multiples of `base` up to `top`, over one base period."""
    count = int(round(top / base))
    frequency = base * np.arange(1, count + 1)
    return frequency, model_records.spectrum_lines(time, value, base, count)


def line_index(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"{target:g} Hz is not a line of the spectrum")
    return index


def dbv(value):
    return 20 * math.log10(max(value, FLOOR))


def intermodulation(frequency, lines, first, second):
    """Smaller tone in dBV, IM3 at 2 f1 - f2 and 2 f2 - f1 in dBc, SFDR and the largest other line."""
    frequency = np.asarray(frequency, dtype=float)
    lines = np.asarray(lines, dtype=float)
    tones = [line_index(frequency, first), line_index(frequency, second)]
    carrier = min(lines[tones])
    if not carrier > sweep.SMALLEST_TONE:
        raise MeasureError("no tones at OUT")
    lower = lines[line_index(frequency, 2 * first - second)]
    upper = lines[line_index(frequency, 2 * second - first)]
    others = np.ones(lines.size, dtype=bool)
    others[tones] = False
    spur = int(np.flatnonzero(others)[np.argmax(lines[others])])
    return {
        "tone_dbv": dbv(carrier),
        "im3_lower_dbc": dbv(lower) - dbv(carrier),
        "im3_upper_dbc": dbv(upper) - dbv(carrier),
        "im3_worst_dbc": dbv(max(lower, upper)) - dbv(carrier),
        "sfdr_db": dbv(carrier) - dbv(lines[spur]),
        "spur_hz": float(frequency[spur]),
    }


def blocker_product(frequency, lines, probe=PROBE[0], product=PRODUCT):
    """The in-band probe tone in dBV and the blockers' product line in dBc against it and in volts."""
    frequency = np.asarray(frequency, dtype=float)
    lines = np.asarray(lines, dtype=float)
    reference = lines[line_index(frequency, probe)]
    if not reference > sweep.SMALLEST_TONE:
        raise MeasureError("no probe tone at OUT")
    value = lines[line_index(frequency, product)]
    return {"tone_dbv": dbv(reference), "im3_5k_dbc": dbv(value) - dbv(reference), "im3_5k_v": float(value)}


# model runs

def jobs(in_band_levels, blocker_levels):
    record = 1 / BASE
    listed = []
    for index, level in enumerate(in_band_levels):
        listed.append(("in_band", float(level), model_records.Job(
            f"tones{index}", SETTLE, record, [(IN_BAND[0], level), (IN_BAND[1], level)], decimate=5)))
    for index, level in enumerate(blocker_levels):
        listed.append(("blocker", float(level), model_records.Job(
            f"blockers{index}", SETTLE, record, [(BLOCKERS[0], level), (BLOCKERS[1], level), PROBE],
            decimate=5)))
    return listed


def collect(work, in_band_levels=IN_BAND_LEVELS, blocker_levels=BLOCKER_LEVELS):
    """Run every record in the model and measure it; a record that fails keeps its reason as status."""
    listed = jobs(in_band_levels, blocker_levels)
    failed = sweep.run_jobs(work, [job for _, _, job in listed])
    rows = []
    for case, level, job in listed:
        row = {"case": case, "drive_v_peak": level, "status": "ok", "record": job.name}
        if job.name in failed:
            row["status"] = failed[job.name]
        else:
            try:
                time, _, vout = model_records.record(work, job.name)
                frequency, lines = spectrum(time, vout)
                if case == "in_band":
                    row.update(intermodulation(frequency, lines, *IN_BAND))
                else:
                    row.update(blocker_product(frequency, lines))
            except MeasureError as error:
                row["status"] = str(error)
        rows.append(row)
    return rows


def plot(path, work, rows, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    shown = [row for row in rows if row["case"] == "in_band" and row["status"] == "ok"]
    if shown:
        row = min(shown, key=lambda candidate: abs(math.log(candidate["drive_v_peak"] / SHOWN_LEVEL)))
        time, _, vout = model_records.record(work, row["record"])
        frequency, lines = spectrum(time, vout)
        levels = np.array([dbv(value) for value in lines])
        bottom = max(levels.min() - 10, -200)
        axes.vlines(frequency / 1e3, bottom, levels, color="C0")
        axes.plot(frequency / 1e3, levels, "o", color="C0", markersize=3)
        for target, label in ((IN_BAND[0], "f1"), (IN_BAND[1], "f2"),
                              (2 * IN_BAND[0] - IN_BAND[1], "2f1-f2"), (2 * IN_BAND[1] - IN_BAND[0], "2f2-f1")):
            index = line_index(frequency, target)
            axes.annotate(label, (frequency[index] / 1e3, levels[index]), textcoords="offset points",
                          xytext=(0, 5), ha="center", fontsize=8)
        axes.set_ylim(bottom, levels.max() + 15)
        axes.set_title(f"OUT spectrum, 4 and 5 kHz at {row['drive_v_peak']:.3g} V peak each at IN,"
                       f" real-number model (SFDR {row['sfdr_db']:.1f} dB)", fontsize=10)
    else:
        axes.text(0.5, 0.5, "no in-band record measured, see CSV", transform=axes.transAxes, ha="center")
    axes.set_xlim(0, TOP / 1e3 + 0.5)
    axes.set_xlabel("frequency (kHz), lines at multiples of 500 Hz")
    axes.set_ylabel("line at OUT (dBV, peak)")
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, title, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="folder with rudbiq_params.svh and rudbiq_params.json")
    parser.add_argument("--out", default="doc/twotone.csv")
    parser.add_argument("--png", default="doc/twotone.png")
    parser.add_argument("--work", default="build/twotone")
    args = parser.parse_args(argv)

    try:
        parameters = sweep.prepare(args.parameters, args.work)
    except MeasureError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    rows = collect(args.work)
    header = sweep.run_header(parameters, args.parameters) + [
        "lines are peak amplitudes at OUT at multiples of 500 Hz over one 2 ms record, dBV of the peak",
        "in_band: 4.0 and 5.0 kHz at drive_v_peak each at IN, IM3 and SFDR against the smaller tone,"
        " SFDR over every other line up to 20 kHz",
        "blocker: 150 and 295 kHz at drive_v_peak each at IN with 3 kHz at 0.05 V peak,"
        " their IM3 at 5 kHz against the 3 kHz tone at OUT",
        "OUT is written with 13 significant digits, which leaves a floor of about 1e-14 V for a line",
        "The model's nonlinearity sits at OUT after the filter, so the blockers are attenuated before it."
        " On the transistors both inputs of the difference amplifier's pair 1 see the blockers, because IN"
        " and N move together out of band. The blocker rows of the model are therefore optimistic.",
    ]
    sweep.write_csv(args.out, header, COLUMNS, rows)
    plot(args.png, args.work, rows, f"{parameters['title']}; {os.path.relpath(args.parameters)}")

    for row in rows:
        if row["status"] != "ok":
            print(f"twotone: {row['case']} at {row['drive_v_peak']:.3g} V not measured: {row['status']}",
                  file=sys.stderr)
        elif row["case"] == "in_band":
            print(f"twotone: in band {row['drive_v_peak']:.3g} V, IM3 {row['im3_worst_dbc']:.1f} dBc,"
                  f" SFDR {row['sfdr_db']:.1f} dB")
        else:
            print(f"twotone: blockers {row['drive_v_peak']:.3g} V, 5 kHz {row['im3_5k_dbc']:.1f} dBc"
                  f" ({row['im3_5k_v']:.3g} V)")
    return 1 if any(row["status"] != "ok" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
