"""Dynamic range: the 1 %-THD output amplitude at 2 kHz over the integrated output noise."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import noise_deck, run_script, simulate, sine_deck  # noqa: E402
from measure import MeasureError, band_rms, emit, read_table, thd_db, tone  # noqa: E402

FREQUENCY = 2e3
WINDOW_S = 1e-3
LIMIT_DB = -40.0
LOWEST_PEAK = 0.05
HIGHEST_PEAK = 1.6
STEPS = 7
NOISE_BAND = (100.0, 20e3)


def noise_rms(folder, base, vdd):
    simulate(folder, "dr_noise", noise_deck(*base, "RUDBIQ output noise", "dr_noise.txt"))
    table = read_table(os.path.join(folder, "dr_noise.txt"))
    return band_rms(table["frequency"], table["onoise_spectrum"], *NOISE_BAND)


def distortion(folder, base, vdd, peak, step, frequency=FREQUENCY):
    """THD and output peak of one sine, over the whole periods of the last millisecond."""
    periods = round(frequency * WINDOW_S)
    simulate(folder, f"dr_step{step}", sine_deck(*base, f"RUDBIQ distortion at {peak:.4g} V peak", peak,
                                                 frequency, 1.5e-3, f"dr_step{step}.txt"))
    record = read_table(os.path.join(folder, f"dr_step{step}.txt"))
    amplitude = tone(record["time"], record["v(out)"], frequency, periods)
    return thd_db(record["time"], record["v(out)"], frequency, periods), amplitude


def search(measure):
    """Bisect log amplitude for the THD limit, a fixed number of steps; returns the output peak."""
    low, high = math.log(LOWEST_PEAK), math.log(HIGHEST_PEAK)
    below = above = None
    for step in range(STEPS):
        middle = (low + high) / 2
        thd, amplitude = measure(math.exp(middle), step)
        if thd <= LIMIT_DB:
            low, below = middle, (thd, amplitude)
        else:
            high, above = middle, (thd, amplitude)
    if below is None:
        raise MeasureError(f"THD exceeds {LIMIT_DB} dB at every step down to {math.exp(low):.3g} V peak")
    if above is None:
        return below[1]
    share = (LIMIT_DB - below[0]) / (above[0] - below[0])
    return math.exp(math.log(below[1]) + share * (math.log(above[1]) - math.log(below[1])))


def main(frequency=FREQUENCY):
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    base = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.path.abspath("netlist/rudbiq.spice"), vdd)

    noise = noise_rms(folder, base, vdd)
    peak = search(lambda drive, step: distortion(folder, base, vdd, drive, step, frequency))
    emit("noise_uvrms", noise * 1e6)
    emit("full_scale_vpp", 2 * peak)
    emit("dr_db", 20 * math.log10(peak / math.sqrt(2) / noise))
    return 0


if __name__ == "__main__":
    # an optional argument moves the sine from 2 kHz, for the records outside CI
    run_script("dr", main, *(float(argument) for argument in sys.argv[1:2]))
