"""Output amplitude sweep of the RUDBIQ model at 2 kHz: gain, THD, HD2 and HD3."""

import argparse
import math
import os
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, thd_db, tone  # noqa: E402
import model_fit  # noqa: E402
import model_records  # noqa: E402

TONE = 2e3
PERIODS = 2
SETTLE = 0.5e-3
HARMONICS = 9
LIMIT_DB = -40.0
FLOOR = 1e-15
SMALLEST_TONE = 1e-6
COLUMNS = ["requested_vpp", "output_vpp", "gain_db", "thd_db", "hd2_dbc", "hd3_dbc", "status"]


# parameter files and run folder

def prepare(parameter_folder, work):
    """Check the model's parameter files, copy them into the run folder and return the parameters."""
    header = os.path.join(parameter_folder, "rudbiq_params.svh")
    json_path = os.path.join(parameter_folder, "rudbiq_params.json")
    if not os.path.isfile(header):
        raise MeasureError(f"{header}: no such file")
    parameters = model_fit.read_parameters(json_path)
    title = parameters.get("title")
    if not isinstance(title, str) or not title.strip():
        raise MeasureError(f"{json_path}: no title")
    with open(header) as handle:
        text = handle.read()
    for name in ("RUDBIQ_VDD", "RUDBIQ_STEP_NS", "RUDBIQ_FILTER", "RUDBIQ_NOISE"):
        if f"`define {name} " not in text:
            raise MeasureError(f"{header}: no {name} define")
    os.makedirs(work, exist_ok=True)
    shutil.copy(header, work)
    shutil.copy(json_path, work)
    return parameters


def corner_of(title):
    found = re.search(r"at corner (\S+) ", title)
    return found.group(1) if found else "unknown"


def run_header(parameters, parameter_folder):
    return [
        parameters["title"],
        f"parameters from {os.path.relpath(parameter_folder)}",
        f"corner: {corner_of(parameters['title'])}",
        "figures from the real-number model in Icarus (model/rudbiq.sv), not from transistors",
    ]


def run_jobs(folder, jobs):
    """Run the jobs in the model bench and return the reason for every job left without a record.

    The bench stops at the first job whose output is not a number, so we note that job and carry
    on with the ones after it."""
    for job in jobs:
        stale = os.path.join(folder, f"{job.name}.txt")
        if os.path.exists(stale):
            os.remove(stale)
    failed = {}
    pending = list(jobs)
    log = os.path.join(folder, "icarus_run.log")
    while pending:
        if os.path.exists(log):
            os.remove(log)
        try:
            model_records.run(folder, pending)
            break
        except MeasureError as error:
            culprit, reason = fatal_job(log, [job.name for job in pending])
            if culprit is None:
                for job in pending:
                    failed[job.name] = str(error)
                break
            failed[culprit] = reason
            partial = os.path.join(folder, f"{culprit}.txt")
            if os.path.exists(partial):
                os.remove(partial)
            names = [job.name for job in pending]
            pending = pending[names.index(culprit) + 1:]
    return failed


def fatal_job(log, names):
    """The job named in the bench's fatal message, and the reason to record for it."""
    if not os.path.isfile(log):
        return None, None
    with open(log) as handle:
        for line in handle:
            if "FATAL" not in line:
                continue
            for name in names:
                if re.search(rf"\b{re.escape(name)}\b", line):
                    message = line.split(": ", 2)[-1].strip()
                    return name, "not a number" if "not a number" in message else message
    return None, None


# measurement

def level_db(value, reference):
    return 20 * math.log10(max(value, FLOOR) / reference)


def measure_point(time, vin, vout, frequency=TONE, periods=PERIODS):
    """Output Vpp (twice the fundamental's peak), gain, THD and HD2, HD3 of one sine record."""
    fundamental = tone(time, vout, frequency, periods)
    drive = tone(time, vin, frequency, periods)
    if not fundamental > SMALLEST_TONE or not drive > SMALLEST_TONE:
        raise MeasureError("no tone at IN or OUT")
    return {
        "output_vpp": 2 * fundamental,
        "gain_db": 20 * math.log10(fundamental / drive),
        "thd_db": thd_db(time, vout, frequency, periods, HARMONICS),
        "hd2_dbc": level_db(tone(time, vout, frequency, periods, harmonic=2), fundamental),
        "hd3_dbc": level_db(tone(time, vout, frequency, periods, harmonic=3), fundamental),
    }


def threshold_point(rows):
    """Output Vpp at 1 % THD, or None when the sweep does not cross it."""
    good = [row for row in rows if row["status"] == "ok"]
    if len(good) < 2:
        return None
    try:
        peak = model_records.one_percent_point([row["output_vpp"] / 2 for row in good],
                                               [row["thd_db"] for row in good], LIMIT_DB)
    except MeasureError:
        return None
    return 2 * peak


# files

def write_csv(path, header, columns, rows):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            fields = []
            for column in columns:
                value = row.get(column)
                if value is None:
                    fields.append("")
                elif isinstance(value, float):
                    fields.append(f"{value:.6g}")
                else:
                    fields.append(str(value).replace(",", ";"))
            handle.write(",".join(fields) + "\n")


def plot(path, rows, point, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    good = [row for row in rows if row["status"] == "ok"]
    figure, left = plt.subplots(figsize=(8, 5), dpi=100)
    right = left.twinx()
    if good:
        vpp = np.array([row["output_vpp"] for row in good])
        left.plot(vpp, [row["thd_db"] for row in good], "o-", color="C0", markersize=3, label="THD")
        left.plot(vpp, [row["hd3_dbc"] for row in good], ":", color="C0", label="HD3")
        left.plot(vpp, [row["hd2_dbc"] for row in good], "--", color="C0", linewidth=0.8, label="HD2")
        right.plot(vpp, [row["gain_db"] for row in good], "s-", color="C3", markersize=3, label="gain")
    left.axhline(LIMIT_DB, color="gray", linewidth=1)
    left.text(0.1, LIMIT_DB + 1.5, "1 % THD", color="gray", fontsize=8)
    if point is not None:
        left.axvline(point, color="gray", linestyle="--", linewidth=1)
        left.text(point, left.get_ylim()[0], f" {point:.3g} Vpp", color="gray", fontsize=8, va="bottom")
    failed = len(rows) - len(good)
    if failed:
        left.text(0.02, 0.95, f"{failed} point(s) not measured, see CSV", transform=left.transAxes,
                  color="C3", va="top")

    low, high = right.get_ylim()
    right.set_ylim(min(low, -0.2), max(high, 0.2))
    left.set_xscale("log")
    left.set_xticks([0.1, 0.2, 0.5, 1, 2], ["0.1", "0.2", "0.5", "1", "2"])
    left.set_xlabel("output amplitude (Vpp)")
    left.set_ylabel("THD, HD2, HD3 (dB)", color="C0")
    right.set_ylabel("gain at 2 kHz (dB)", color="C3")
    left.grid(True, which="both", alpha=0.3)
    handles = left.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    left.legend(handles, [handle.get_label() for handle in handles], loc="lower right", fontsize=8)
    left.set_title("Distortion and gain at 2 kHz, real-number model", fontsize=10)
    figure.text(0.01, 0.01, title, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="folder with rudbiq_params.svh and rudbiq_params.json")
    parser.add_argument("--out", default="doc/sweep.csv")
    parser.add_argument("--png", default="doc/sweep.png")
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("--low", type=float, default=0.1, help="lowest output amplitude, Vpp")
    parser.add_argument("--high", type=float, default=2.0, help="highest output amplitude, Vpp")
    parser.add_argument("--points", type=int, default=30)
    args = parser.parse_args(argv)
    if not 0 < args.low < args.high or args.points < 2:
        parser.error("need 0 < low < high and two points or more")

    try:
        parameters = prepare(args.parameters, args.work)
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    # IN is driven at the wanted output because the gain at 2 kHz is within 0.2 dB of unity
    requested = np.geomspace(args.low, args.high, args.points)
    jobs = [model_records.Job(f"sweep{index:02d}", SETTLE, PERIODS / TONE, [(TONE, vpp / 2)], decimate=5)
            for index, vpp in enumerate(requested)]
    failed = run_jobs(args.work, jobs)

    rows = []
    for job, vpp in zip(jobs, requested):
        row = {"requested_vpp": float(vpp), "status": "ok"}
        if job.name in failed:
            row["status"] = failed[job.name]
        else:
            try:
                row.update(measure_point(*model_records.record(args.work, job.name)))
            except MeasureError as error:
                row["status"] = str(error)
        rows.append(row)

    point = threshold_point(rows)
    header = run_header(parameters, args.parameters)
    header.append(f"{TONE:g} Hz at IN, THD from harmonics 2 to {HARMONICS}, output_vpp is twice the fundamental's peak")
    if point is None:
        header.append("THD does not cross 1 % (-40 dB) inside the sweep")
    else:
        header.append(f"1 % THD (-40 dB) at {point:.4g} Vpp output")
    write_csv(args.out, header, COLUMNS, rows)
    plot(args.png, rows, point, f"{parameters['title']}; {os.path.relpath(args.parameters)}")

    bad = [row for row in rows if row["status"] != "ok"]
    print(f"sweep: {len(rows) - len(bad)} of {len(rows)} points measured, "
          + ("no 1 % THD crossing" if point is None else f"1 % THD at {point:.4g} Vpp"))
    for row in bad:
        print(f"sweep: {row['requested_vpp']:.4g} Vpp not measured: {row['status']}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
