"""Figures of the function bench from its three transient records."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import run_script  # noqa: E402
from measure import emit, overshoot_pct, read_table, thd_db, tone  # noqa: E402


def gain_db(table, frequency, periods):
    ratio = tone(table["time"], table["v(out)"], frequency, periods) / tone(table["time"], table["v(in)"], frequency, periods)
    return 20 * math.log10(ratio)


def main(folder):
    tones = read_table(os.path.join(folder, "function_tones.txt"))
    emit("gain_1k_db", gain_db(tones, 1e3, 2))
    emit("gain_40k_db", gain_db(tones, 40e3, 80))

    band = read_table(os.path.join(folder, "function_band.txt"))
    emit("gain_13k_db", gain_db(band, 13e3, 13))
    emit("thd_13k_db", thd_db(band["time"], band["v(out)"], 13e3, 13))

    step = read_table(os.path.join(folder, "function_step.txt"))
    emit("overshoot_pct", overshoot_pct(step["time"], step["v(out)"], 2.0e-3, 2.45e-3))
    return 0


if __name__ == "__main__":
    run_script("function_post", main, os.environ.get("SIGNOFF_DIR", "."))
