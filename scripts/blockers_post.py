"""Lines at OUT of the blockers bench: the probe, the blockers' third-order product and the largest other line in band."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import run_script  # noqa: E402
from measure import MeasureError, emit, read_table  # noqa: E402
from model_records import spectrum_lines  # noqa: E402

BASE = 500.0
PROBE = 3e3
PRODUCT = 5e3
TOP = 20e3
FLOOR = 1e-15


def lines(time, value):
    """Peak amplitude at each multiple of 500 Hz up to 20 kHz, over the last 2 ms."""
    count = int(TOP / BASE)
    return dict(zip(BASE * np.arange(1, count + 1), spectrum_lines(time, value, BASE, count)))


def measure(time, value):
    found = lines(time, value)
    probe = found[PROBE]
    if probe <= 1e-6:
        raise MeasureError("no probe tone at OUT")
    others = {frequency: level for frequency, level in found.items() if frequency != PROBE}
    worst = max(others, key=others.get)
    return {
        "probe_mv": probe * 1e3,
        "product_dbc": 20 * math.log10(max(found[PRODUCT], FLOOR) / probe),
        "product_uv": found[PRODUCT] * 1e6,
        "worst_line_dbc": 20 * math.log10(max(others[worst], FLOOR) / probe),
        "worst_line_hz": worst,
    }


def main(folder):
    record = read_table(os.path.join(folder, "blockers.txt"))
    for name, value in measure(record["time"], record["v(out)"]).items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    run_script("blockers_post", main, os.environ.get("SIGNOFF_DIR", "."))
