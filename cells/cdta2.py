#!/usr/bin/env python3
"""Writes cells/cdta2.sch, cells/trim.sch and their symbols, which share one parameter set."""
from pathlib import Path

from sheet import Sheet, rppd_length, um

# unit widths and capacitor sides in um, resistors in ohm
P = {
    # mirrors and units
    "lmir": "4u", "wn_unit": 2, "wp_unit": 2, "lcas": "1u", "wbc": "1u", "lbc": "20u",
    # V-I follower
    "nvtail": 4, "wvin": "8u", "lvin": "2u", "nvout": 4, "rzv": 20000, "ccv": 26,
    # p2 regulation
    "nptail": 2, "wpin": "4u", "rzp": 250000, "ccp": 18, "npbias": 4, "ksink": 6, "lsink": "24u",
    # n2 regulation and z2
    "nntail": 2, "rzn": 400000, "ccn": 26, "nnbias": 3, "wz": "2u", "alpha": 31,
    # lengths against flicker at X and n2
    "lsrc": "24u", "lsinkp": "24u", "lmx": "12u", "nmx": 1, "lz": "12u",
    # trim string and switches
    "ron": 533, "rnom": 584000, "nbase": 4, "wsw": "4u", "lsw": "0.45u", "rsh_k": 0.98816,
}

CDTA2_PORTS = [("N", "in"), ("X", "out"), ("N2", "inout"), ("RDT", "out"), ("RDV", "inout"),
               ("VCM", "in"), ("IB", "in"), ("VDD", "inout"), ("VSS", "inout")]
TRIM_PORTS = [("X", "inout"), ("N2", "inout"), ("RDT", "inout"), ("RDV", "inout"),
              ("TRIM0", "in"), ("TRIM1", "in"), ("TRIM2", "in"), ("VDD", "inout"), ("VSS", "inout")]


# Sizes keep four digits, as in the strings the trim codes were measured with.
def microns(value):
    return um(value, 4)


# 0.5 um rppd at 260 ohm per square, head resistance left out
def nulling_length(r):
    return microns(r * 0.506 / 260)


def regulation_amplifier(sheet, p, tag, node, gate, tail, diode, zero, wire, tail_units, nulling, miller):
    """PMOS-pair amplifier that holds `node` at VCM by driving the sink gate `gate`."""
    wn, wp, lmir = p["wn_unit"], p["wp_unit"], p["lmir"]
    sheet.pmos(f"M{tag}0", tail, "VBP", "VDD", microns(tail_units * wp), lmir, "1 uA tail, unit PMOS",
               ng=tail_units)
    sheet.pmos(f"M{tag}1", diode, node, tail, p["wpin"], p["lvin"],
               "wide pair, weak inversion, bulk to source", b=tail)
    sheet.pmos(f"M{tag}2", gate, "VCM", tail, p["wpin"], p["lvin"],
               "wide pair, weak inversion, bulk to source", b=tail)
    sheet.nmos(f"M{tag}3", diode, diode, "VSS", microns(wn), lmir, "long L, mirror match")
    sheet.nmos(f"M{tag}4", gate, diode, "VSS", microns(wn), lmir, "long L, mirror match")
    sheet.rppd(f"R{tag}0", node, zero, "0.5u", nulling_length(nulling),
               "nulling resistor, LHP zero for the long sinks")
    sheet.cmim(f"C{tag}0", zero, gate, microns(miller), microns(miller), "Miller capacitor, PM over 55 deg")
    sheet.cpara(wire, gate, "20f", "wire load, 20 fF")


def build_cdta2(sheet, p):
    lmir = p["lmir"]
    wn, wp = p["wn_unit"], p["wp_unit"]

    # bias
    sheet.nmos("MB0", "IB", "IB", "VSS", microns(10 * wn), lmir, "10 uA diode, 1 uA per finger", ng=10)
    sheet.nmos("MB1", "VBP", "IB", "VSS", microns(2 * wn), lmir, "2 uA into the PMOS reference", ng=2)
    sheet.pmos("MB2", "VBP", "VBP", "VDD", microns(4 * wp), lmir, "PMOS reference, 0.5 uA per finger", ng=4)
    sheet.nmos("MB3", "VBC", "IB", "VSS", microns(wn), lmir, "1 uA unit for the cascode bias")
    sheet.pmos("MB4", "VBC", "VBC", "VDD", p["wbc"], p["lbc"],
               "weak diode, cascode gate about 0.3 V below VBP")
    sheet.nmos("MB5", "VBL", "IB", "VSS", microns(2 * wn), lmir, "2 uA into the VBL reference", ng=2)
    sheet.pmos("MB6", "VBL", "VBL", "VDD", microns(4 * wp), p["lsrc"],
               "VBL diode, same L as the sources it feeds", ng=4)

    # V-I follower, first stage
    sheet.pmos("MV0", "TV", "VBP", "VDD", microns(p["nvtail"] * wp), lmir, "2 uA tail, unit PMOS",
               ng=p["nvtail"])
    sheet.pmos("MV1", "O1", "N", "TV", p["wvin"], p["lvin"],
               "wide pair, weak inversion for headroom at N max", ng=2, b="TV")
    sheet.pmos("MV2", "DV", "RDT", "TV", p["wvin"], p["lvin"], "wide pair, bulk to source", ng=2, b="TV")
    sheet.nmos("MV3", "DV", "DV", "VSS", microns(p["nvtail"] / 4 * wn), lmir, "mirror load, long L")
    sheet.nmos("MV4", "O1", "DV", "VSS", microns(p["nvtail"] / 4 * wn), lmir, "mirror load, long L")

    # second stage drives RDT
    sheet.nmos("MV5", "RDT", "O1", "VSS", microns(p["nvout"] * wn), lmir,
               "output sink, current density of MV3", ng=p["nvout"])
    sheet.pmos("MV6", "RDT", "VBP", "VDD", microns(2 * p["nvout"] * wp), lmir, "class A output source",
               ng=2 * p["nvout"])
    sheet.rppd("RV0", "RDT", "CV", "0.5u", nulling_length(p["rzv"]),
               "nulling resistor, above 1/gm of the output device")
    sheet.cmim("CV0", "CV", "O1", microns(p["ccv"]), microns(p["ccv"]), "Miller capacitor, PM over 55 deg")
    sheet.cpara("CW0", "O1", "20f", "wire load, 20 fF")

    # p2 regulation amplifier
    regulation_amplifier(sheet, p, "P", "RDV", "G1", "TP", "DP", "CP", "CW1", p["nptail"], p["rzp"], p["ccp"])

    # p2 input and the copy to X
    npbias = p["npbias"]
    half = int(npbias / 2)
    sheet.pmos("MP5", "RDV", "VBL", "VDD", microns(npbias * wp), p["lsrc"],
               "p2 bias, above the 1.2 uA peak, long for low flicker", ng=npbias)
    sheet.nmos("MP6", "RDV", "G1", "VSS", microns(npbias / 2 * wn), p["lsinkp"],
               "p2 sink, long L, its flicker reaches X", ng=half)
    sheet.nmos("MP7", "D7", "G1", "VSS", microns(npbias / 2 * wn), p["lsinkp"], "copy of MP6, same size",
               ng=half)
    sheet.nmos("MP11", "DM", "TP", "D7", microns(npbias / 2 * wn), p["lcas"],
               "cascode, holds D7 near VCM like RDV", ng=half)
    sheet.pmos("MP8", "D8", "DM", "VDD", microns(p["nmx"] * wp), p["lmx"],
               "2 uA diode, one narrow finger keeps the DM pole", ng=p["nmx"])
    sheet.pmos("MP12", "DM", "VBC", "D8", microns(npbias * wp), p["lcas"], "short cascode of MP8", ng=npbias)
    sheet.pmos("MP9", "D9", "DM", "VDD", microns(p["nmx"] * wp), p["lmx"], "x2 output, same size as MP8",
               ng=p["nmx"])
    sheet.pmos("MP13", "X", "VBC", "D9", microns(npbias * wp), p["lcas"],
               "cascode, same drain voltage as MP8", ng=npbias)
    sheet.pmos("MP14", "DR", "VBL", "VDD", microns(npbias * wp), p["lsrc"], "replica of MP5, same size",
               ng=npbias)
    sheet.nmos("MP15", "DR", "DR", "VSS", microns(npbias / 2 * wn * p["ksink"]), p["lsink"],
               "long L, diode for MP10, Vdsat kept", ng=half)
    sheet.nmos("MP10", "X", "DR", "VSS", microns(npbias / 2 * wn * p["ksink"]), p["lsink"],
               "cancels the p2 bias at X, long for high ro against Ra", ng=half)

    # n2 regulation amplifier
    regulation_amplifier(sheet, p, "N", "N2", "G2", "TN", "DN", "CN", "CW2", p["nntail"], p["rzn"], p["ccn"])

    # n2 input and z2
    alpha = p["alpha"]
    sheet.pmos("MN5", "N2", "VBL", "VDD", microns(p["nnbias"] * wp), p["lsrc"],
               "n2 bias, 1.5 uA, long, noise gets alpha", ng=p["nnbias"])
    sheet.nmos("MN6", "N2", "G2", "VSS", p["wz"], p["lz"],
               "n2 sink, unit of z2, narrow and long against flicker")
    sheet.nmos("MN7", "N", "G2", "VSS", microns(alpha * float(p["wz"][:-1])), p["lz"],
               f"z2, {alpha} units of MN6", ng=alpha)
    sheet.pmos("MN8", "N", "VBL", "VDD", microns(alpha * p["nnbias"] * wp), p["lsrc"],
               f"z2 class A, {alpha} times MN5, VBL noise cancels", ng=alpha * p["nnbias"])


# nominal string resistance is rnom / F(code)
def code_factor(code):
    return 0.81 * 1.06 ** code


def build_trim(sheet, p):
    target = [p["rnom"] / code_factor(code) for code in range(8)]

    # rppd length at typical, corrected by the measured sheet ratio rsh_k
    def length(r):
        return microns(rppd_length(r, 0.5, 260 * p["rsh_k"]))

    # strings: Ra from X with switches to N2, R_deg from RDT with switches to RDV
    nbase = p["nbase"]
    for tag, top, ground in (("A", "X", "N2"), ("D", "RDT", "RDV")):
        # the switch resistance is part of the base
        base = target[7] - p["ron"]
        previous = top
        for index in range(nbase):
            node = f"T{tag}7" if index == nbase - 1 else f"B{tag}{index}"
            sheet.rppd(f"R{tag}{index}", previous, node, "0.5u", length(base / nbase),
                       f"base unit, {base / nbase / 1e3:.1f} kOhm")
            previous = node
        for code in range(6, -1, -1):
            step = target[code] - target[code + 1]
            sheet.rppd(f"R{tag}S{code}", f"T{tag}{code + 1}", f"T{tag}{code}", "0.5u", length(step),
                       f"step to code {code}, {step / 1e3:.2f} kOhm")
        for code in range(8):
            sheet.nmos(f"M{tag}{code}", f"T{tag}{code}", f"SEL{code}", ground, p["wsw"], p["lsw"],
                       "switch at the virtual ground, Ron near 1 kOhm")

    # decoder
    wn, wp, ld = "1u", "2u", "0.45u"
    static = "small, static levels only"
    for bit in range(3):
        sheet.nmos(f"MI{bit}N", f"TB{bit}", f"TRIM{bit}", "VSS", wn, ld, static)
        sheet.pmos(f"MI{bit}P", f"TB{bit}", f"TRIM{bit}", "VDD", wp, ld, static)
    for code in range(8):
        inputs = [f"TRIM{bit}" if (code >> bit) & 1 else f"TB{bit}" for bit in range(3)]
        sheet.nmos(f"MD{code}N0", f"NA{code}", inputs[0], f"NB{code}", wn, ld, static)
        sheet.nmos(f"MD{code}N1", f"NB{code}", inputs[1], f"NC{code}", wn, ld, static)
        sheet.nmos(f"MD{code}N2", f"NC{code}", inputs[2], "VSS", wn, ld, static)
        for bit in range(3):
            sheet.pmos(f"MD{code}P{bit}", f"NA{code}", inputs[bit], "VDD", wp, ld, static)
        sheet.nmos(f"MS{code}N", f"SEL{code}", f"NA{code}", "VSS", wn, ld, "small, drives two switch gates")
        sheet.pmos(f"MS{code}P", f"SEL{code}", f"NA{code}", "VDD", wp, ld, "small, drives two switch gates")


if __name__ == "__main__":
    directory = Path(__file__).parent

    cdta2 = Sheet("cdta2", CDTA2_PORTS, __file__)
    build_cdta2(cdta2, P)
    cdta2.write(directory)

    trim = Sheet("trim", TRIM_PORTS, __file__)
    build_trim(trim, P)
    trim.write(directory)
