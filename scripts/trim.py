"""Trim search: AC of the whole filter at every code, f0 and Q at the best one."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import code_alters, fixture, run_script, simulate  # noqa: E402
from measure import best_code, emit, f0_and_q, read_table  # noqa: E402

TARGET_HZ = 10e3
NOMINAL_CODE = 4
CODES = range(8)


def deck(header, netlist, top, vdd):
    lines = fixture(header, netlist, top, vdd, f"Vsrc src 0 dc {vdd / 3} ac 1", code=0) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CODES:
        lines += code_alters(code, vdd)
        lines.append("ac dec 100 10 100k")
        lines.append(f"wrdata trim_code{code}.txt v(in) v(out)")
    lines += [".endc", ".end"]
    return lines


def response(path):
    table = read_table(path)
    return table["frequency"], table.complex("v(out)") / table.complex("v(in)")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = os.path.abspath("netlist/rudbiq.spice")
    simulate(folder, "trim", ["RUDBIQ trim search, AC at every code"]
             + deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top, vdd))

    f0 = {}
    q = {}
    for code in CODES:
        frequency, gain = response(os.path.join(folder, f"trim_code{code}.txt"))
        f0[code], q[code] = f0_and_q(frequency, gain)
        emit(f"f0_code{code}_hz", f0[code])
        emit("q_each_code", q[code])

    best = best_code(f0, TARGET_HZ)
    emit("code", best)
    emit("f0_hz", f0[best])
    emit("q", q[best])
    emit("f0_untrimmed_hz", f0[NOMINAL_CODE])
    return 0


if __name__ == "__main__":
    run_script("trim", main)
