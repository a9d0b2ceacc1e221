"""Running ngspice from the command testbenches, and their exit status."""

import os
import subprocess
import sys

from measure import MeasureError


def code_levels(code, vdd):
    """Levels of TRIM0, TRIM1 and TRIM2 for a trim code."""
    return [vdd if code >> bit & 1 else 0 for bit in range(3)]


def code_alters(code, vdd):
    """Control lines that set the trim sources to a code between analyses."""
    return [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(code_levels(code, vdd))]


def fixture(header, netlist, top, vdd, source, code=4):
    """The whole filter behind a 1 kOhm source, loaded by 5 pF and 100 kOhm to VSS."""
    levels = code_levels(code, vdd)
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        f"Vdd vdd 0 {vdd}",
        "Iref vdd iref 10u",
        f"Vtrim2 trim2 0 {levels[2]}",
        f"Vtrim1 trim1 0 {levels[1]}",
        f"Vtrim0 trim0 0 {levels[0]}",
        source,
        "Rsrc src in 1k",
        "xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq",
        "Cload out 0 5p",
        "Rload out 0 100k",
        "",
        # Newton's starting guess only: with some mismatch samples the operating point of the
        # whole filter fails without it, and z has a latched state (doc/notes/cdta1-z-latch.md)
        f".nodeset v(xdut.xcore.xmcore.xa.z)={vdd / 2:.4g} v(xdut.xcore.xmcore.p1)={vdd / 3:.4g}"
        f" v(xdut.xcore.xmcore.d)={vdd / 3:.4g}",
        "",
    ]


def noise_deck(header, netlist, top, vdd, title, record):
    """.noise at OUT of the whole filter, the density written to `record`."""
    return [title] + fixture(header, netlist, top, vdd, f"Vsrc src 0 dc {vdd / 3} ac 1") + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) vsrc dec 20 10 100k",
        "setplot noise1",
        f"wrdata {record} onoise_spectrum",
        ".endc",
        ".end",
    ]


def sine_deck(header, netlist, top, vdd, title, peak, frequency, stop, record):
    """A sine at IN of the whole filter, OUT written to `record` up to `stop` seconds."""
    source = f"Vsrc src 0 dc {vdd / 3} sin({vdd / 3} {peak:.6g} {frequency:g})"
    return [title] + fixture(header, netlist, top, vdd, source) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out)",
        f"tran 0.25u {stop * 1e3:g}m 0 0.25u",
        f"wrdata {record} v(out)",
        ".endc",
        ".end",
    ]


def simulate(folder, name, lines):
    """Write NAME.sp into the run folder, run ngspice on it and keep its log as NAME.log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited {run.returncode} on {name}, see {name}.log")
    fault = cosim_fault(run.stdout + run.stderr)
    if fault:
        raise MeasureError(f"the logic did not run in {name} ({fault}), see {name}.log")


def cosim_fault(log):
    """The first line of an ngspice log that shows a d_cosim model without its logic, or None.
    ngspice runs on after such a fault with the logic's outputs stuck at zero."""
    for line in log.splitlines():
        if "XSPICE/co-simulator" in line or "Unable to open input file" in line:
            return line.strip()
    return None


def run_script(label, main, *arguments):
    """Exit 1 with a message when a figure cannot be measured."""
    try:
        status = main(*arguments)
    except (MeasureError, KeyError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)
