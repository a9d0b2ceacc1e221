"""Supplies of the pair out of order: DVDD late, or DVDD lost in a calibration."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import run_script, simulate  # noqa: E402
from measure import MeasureError, emit, read_table  # noqa: E402
from pair import code_at, stage_image, transient_deck, window_mean  # noqa: E402

LATE_S = 300e-6
LOST_S = 0.8e-3
RESET_S = 100e-6
CAL_S = 150e-6
STOP_S = 1.6e-3


def judge(table, name, vdd):
    """Code and offset of both channels at the end of a run."""
    time = table["time"]
    emit(f"{name}_code", code_at(table, vdd, STOP_S))
    for channel in "iq":
        offset = window_mean(time, table[f"v(out{channel})"] - table[f"v(in{channel})"],
                             STOP_S - 0.1e-3, STOP_S)
        emit(f"{name}_offset_{channel}_mv", offset * 1e3)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("late", "lost"):
        raise MeasureError("usage: supply_order.py late|lost")
    case = sys.argv[1]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stage_image(folder)
    supply = f"pwl(0 0 10u {vdd})"
    reference = "pwl(0 0 10u 10u)"

    # VDD first, DVDD 300 us later, reset released after it and no calibration asked for
    if case == "late":
        wave = f"pwl(0 0 {LATE_S:g} 0 {LATE_S + 10e-6:g} {dvdd})"
        simulate(folder, "late", transient_deck(header, netlist, vdd, dvdd, STOP_S, supply,
                                                reference, wave, LATE_S + RESET_S, STOP_S,
                                                "late.txt"))
        table = read_table(os.path.join(folder, "late.txt"))
        emit("early_code", code_at(table, vdd, LATE_S - 10e-6))
        judge(table, "late", vdd)

    # DVDD falls to zero in the f0 loop of a calibration and stays off
    else:
        wave = f"pwl(0 0 10u {dvdd} {LOST_S:g} {dvdd} {LOST_S + 10e-6:g} 0)"
        simulate(folder, "lost", transient_deck(header, netlist, vdd, dvdd, STOP_S, supply,
                                                reference, wave, RESET_S, CAL_S, "lost.txt"))
        judge(read_table(os.path.join(folder, "lost.txt")), "lost", vdd)
    return 0


if __name__ == "__main__":
    run_script("supply_order", main)
