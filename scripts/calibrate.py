"""Calibration of the I/Q pair from reset: chosen code, tuned f0 of both channels, offsets."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import run_script, simulate  # noqa: E402
from measure import MeasureError, best_code, emit, f0_and_q, read_table  # noqa: E402
from pair import ac_deck, code_at, crossing, stage_image, transient_deck, window_mean  # noqa: E402

TARGET_HZ = 10e3
RESET_S = 100e-6
CAL_S = 150e-6
STOP_S = 2.9e-3
SETTLE_S = 0.3e-3
CODES = range(8)


def response(path, channel):
    table = read_table(path)
    return table["frequency"], table.complex(f"v(out{channel})") / table.complex(f"v(in{channel})")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    stage_image(folder)
    # calibration from reset
    simulate(folder, "calibrate", transient_deck(
        header, netlist, vdd, dvdd, STOP_S, f"pwl(0 0 10u {vdd})", "pwl(0 0 10u 10u)",
        f"pwl(0 0 10u {dvdd})", RESET_S, CAL_S, "calibrate.txt"))
    table = read_table(os.path.join(folder, "calibrate.txt"))
    time = table["time"]
    start = crossing(time, table["v(cal)"], dvdd / 2)
    done = crossing(time, table["v(done)"], dvdd / 2)
    if done + SETTLE_S > STOP_S:
        raise MeasureError(f"done rose at {done * 1e6:.0f} us, too late to read a settled offset")
    code = code_at(table, vdd, STOP_S)
    emit("code", code)
    emit("cal_time_us", (done - start) * 1e6)
    for channel in "iq":
        offset = window_mean(time, table[f"v(out{channel})"] - table[f"v(in{channel})"],
                             STOP_S - 0.1e-3, STOP_S)
        emit(f"offset_{channel}_mv", offset * 1e3)

    # supply currents of the whole pair, the logic's own current excluded (it runs in Icarus)
    receiving = -window_mean(time, table["i(vdd)"], CAL_S - 40e-6, CAL_S)
    calibrating = -window_mean(time, table["i(vdd)"], start + 0.1e-3, done)
    emit("idd_receive_ua", receiving * 1e6)
    emit("idd_cal_ua", calibrating * 1e6)
    emit("idd_after_ua", -window_mean(time, table["i(vdd)"], STOP_S - 0.1e-3, STOP_S) * 1e6)
    emit("idvdd_receive_ua", -window_mean(time, table["i(vdvdd)"], CAL_S - 40e-6, CAL_S) * 1e6)
    emit("idvdd_cal_ua", -window_mean(time, table["i(vdvdd)"], start + 0.1e-3, done) * 1e6)

    # AC of both channels at every code
    simulate(folder, "channels_ac", ac_deck(header, netlist, vdd, CODES, "channels_code{code}.txt"))
    f0 = {"i": {}, "q": {}}
    for index in CODES:
        path = os.path.join(folder, f"channels_code{index}.txt")
        for channel in "iq":
            f0[channel][index], _ = f0_and_q(*response(path, channel))
    best = best_code(f0["i"], TARGET_HZ)
    emit("best_code", best)
    emit("code_error", code - best)
    emit("f0_i_hz", f0["i"][code])
    emit("f0_q_hz", f0["q"][code])
    return 0


if __name__ == "__main__":
    run_script("calibrate", main)
