"""Decks of the I/Q pair: the calibrating transient and the AC of both channels."""

import os
import shutil

import numpy as np

from bench import code_alters
from measure import MeasureError

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
IMAGE = "build/logic/tune_cosim.vvp"
F_CLOCK = 117.12e3
RATIO = 1
EDGE = 5e-9

PAIR_PINS = ("ini inq outi outq vcm irefi irefq vdd 0 dvdd clk rst_n cal "
             + " ".join(f"ratio{bit}" for bit in range(9)) + " done")


def stage_image(folder):
    """Copy the logic's image into the run folder, which the decks name by its bare file name.
    ngspice folds the .model line to lower case, so an absolute path with a capital letter in
    it (a mktemp checkout) names no file and the logic runs dead."""
    image = os.path.join(os.getcwd(), IMAGE)
    if not os.path.isfile(image):
        raise MeasureError(f"{image}: no such file (make logic)")
    shutil.copyfile(image, os.path.join(folder, os.path.basename(IMAGE)))


def includes(header, netlist):
    root = os.getcwd()
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.expandvars(STDCELLS)}",
        f".include {os.path.join(root, 'netlist/rudbiq.spice')}",
        f".include {os.path.join(root, 'netlist/shift.spice')}",
        f".include {os.path.join(root, 'netlist/rudbiq_iq.spice')}",
        f'.model tune_model d_cosim simulation="ivlng" sim_args=["{os.path.basename(IMAGE)}"]',
        "",
    ]


# each output loaded as the filter's own benches load OUT
OUTPUT_LOADS = ["Cli outi 0 5p", "Rli outi 0 100k", "Clq outq 0 5p", "Rlq outq 0 100k", ""]


def logic_pin(name, wave):
    """A DVDD-level pin driven through 1 kOhm, as from a standard-cell output."""
    return [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {name} 1k", f"C{name} {name} 0 5f"]


def pair_fixture(vdd, dvdd, supply, reference, dvdd_wave, reset_at, cal_at):
    """The pair from a supply ramp, each input held at VCM by the preceding stage's buffer,
    both outputs loaded by 5 pF and 100 kOhm, the clock at 12 f_ref with ratio 1."""
    period = 1 / F_CLOCK
    lines = [
        f"Vdd vdd 0 {supply}",
        f"Vdvdd dvdd 0 {dvdd_wave}",
        f"Irefi vdd irefi {reference}",
        f"Irefq vdd irefq {reference}",
        "* preceding stage, a buffer of the VCM pin",
        "Ebuf src 0 vcm 0 1",
        "Rsi src ini 1k",
        "Rsq src inq 1k",
    ]
    lines += logic_pin("clk", f"pulse(0 {dvdd} {period / 2:.6g} {EDGE:g} {EDGE:g} "
                              f"{period / 2 - EDGE:.6g} {period:.6g})")
    lines += logic_pin("rst_n", f"pwl(0 0 {reset_at:g} 0 {reset_at + EDGE:g} {dvdd})")
    lines += logic_pin("cal", f"pwl(0 0 {cal_at:g} 0 {cal_at + EDGE:g} {dvdd})")
    for bit in range(9):
        level = dvdd if RATIO >> bit & 1 else 0
        lines.append(f"Rratio{bit} ratio{bit} {'dvdd' if level else '0'} 1k")
    lines += [
        f"xdut {PAIR_PINS} rudbiq_iq",
        "Cdone done 0 10f",
    ] + OUTPUT_LOADS
    return lines


TRACES = ["v(outi)", "v(outq)", "v(ini)", "v(inq)", "v(cal)", "v(done)", "i(vdd)", "i(vdvdd)",
          "v(xdut.xanalog.trim0)", "v(xdut.xanalog.trim1)", "v(xdut.xanalog.trim2)", "v(vdd)", "v(dvdd)"]


def transient_deck(header, netlist, vdd, dvdd, stop, supply, reference, dvdd_wave, reset_at, cal_at,
                   record):
    lines = ["RUDBIQ I/Q pair, calibration from reset"] + includes(header, netlist)
    lines += pair_fixture(vdd, dvdd, supply, reference, dvdd_wave, reset_at, cal_at)
    # With XSPICE devices in the deck ngspice cuts trtol from 7 to 1, which made a calibration
    # run take over an hour. xtrtol puts back the default that every analog bench runs
    # with. KLU is used because this deck has no .noise analysis.
    lines += [
        ".options klu",
        ".control",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(TRACES),
        f"tran 0.5u {stop * 1e6:g}u 0 2u",
        f"wrdata {record} " + " ".join(TRACES),
        ".endc",
        ".end",
    ]
    return lines


def channels_fixture(vdd):
    """Both channels of the pair at the receiving state, with the ladder and comparators off
    on their nodes, each input fed through 1 kOhm from a buffer of VCM with an AC source."""
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Irefi vdd irefi 10u",
        "Irefq vdd irefq 10u",
        "Vtrim2 trim2 0 0",
        "Vtrim1 trim1 0 0",
        "Vtrim0 trim0 0 0",
        "Ebuf src 0 vcm 0 1",
        "Vaci src aci dc 0 ac 1",
        "Vacq src acq dc 0 ac 1",
        "Rsi aci ini 1k",
        "Rsq acq inq 1k",
        "xi ini outi vcm irefi trim0 trim1 trim2 vdd 0 ni ni outi ladp lad0 ladn 0 0 0 0 0 0 0 0"
        " inai ibcmpi rudbiq_core",
        "xq inq outq vcm irefq trim0 trim1 trim2 vdd 0 nq nq outq ladp lad0 ladn 0 0 0 0 0 0 0 0"
        " inaq ibcmpq rudbiq_core",
        "xladder ladp lad0 ladn 0 vdd 0 ladder",
        "xcmpi outi inai 0 0 0 0 deci ibcmpi vdd 0 cmp",
        "xcmpq outq inaq 0 0 0 0 decq ibcmpq vdd 0 cmp",
    ] + OUTPUT_LOADS
    return lines


def ac_deck(header, netlist, vdd, codes, record):
    """AC of both channels at each code, written to record with the code in its name."""
    root = os.getcwd()
    lines = ["RUDBIQ I/Q pair, AC of both channels",
             f".include {header}", f".include {netlist}",
             f".include {os.path.join(root, 'netlist/rudbiq.spice')}", ""]
    lines += channels_fixture(vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += code_alters(code, vdd)
        lines.append("ac dec 100 10 100k")
        lines.append(f"wrdata {record.format(code=code)} v(ini) v(outi) v(inq) v(outq)")
    lines += [".endc", ".end"]
    return lines


def crossing(time, values, level, rising=True):
    """The first time a trace crosses a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if edges.size == 0:
        raise MeasureError(f"never crosses {level:g} {'rising' if rising else 'falling'}")
    index = edges[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def window_mean(time, values, start, stop):
    """Time-weighted mean of a trace over a window, by the trapezoidal rule on the simulator's
    own points, so that a short spike of supply current counts for its real width."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or start >= stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(stop, time, values)]))
    area = np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points))
    return float(area / (stop - start))


def code_at(table, vdd, moment):
    """The trim code that the shifters drive into both channels at a moment."""
    code = 0
    for bit in range(3):
        level = np.interp(moment, table["time"], table[f"v(xdut.xanalog.trim{bit})"])
        if vdd * 0.2 < level < vdd * 0.8:
            raise MeasureError(f"trim{bit} sits between the rails ({level:.3g} V)")
        code |= (level > vdd / 2) << bit
    return code
