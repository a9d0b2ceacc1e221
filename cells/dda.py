#!/usr/bin/env python3
"""Writes cells/dda.sch and cells/dda.sym: the DDA, two degenerated PMOS pairs into one mirror."""
from pathlib import Path

from sheet import Sheet

PORTS = [("INP", "in"), ("INN", "in"), ("FBP", "in"), ("FBN", "in"),
         ("OUT", "out"), ("IB", "in"), ("VDD", "inout"), ("VSS", "inout")]

WIRE_LOADS = [("X", "20f"), ("Y", "20f"), ("PB", "30f"), ("S1A", "10f"), ("S1B", "10f"),
              ("S2A", "10f"), ("S2B", "10f"), ("CZ", "10f")]


def build(sheet):
    # bias
    sheet.nmos("MNB", "IB", "IB", "VSS", "10u", "4u", "IB diode, 10 uA, long L to match MNR", ng=2)
    sheet.nmos("MNR", "PB", "IB", "VSS", "10u", "4u", "copies IB into the PMOS reference", ng=2)
    sheet.pmos("MPB", "PB", "PB", "SB", "40u", "8u", "PMOS reference 10 uA, same L as tails", ng=4)
    sheet.rppd("RPB", "VDD", "SB", "1e-6", "38u", "10k, 0.1 V degeneration")

    # tails
    for tail in ("1A", "1B", "2A", "2B"):
        sheet.pmos(f"MT{tail}", f"S{tail}", "PB", f"T{tail}", "80u", "8u",
                   "tail 20 uA (2x ref), long L for flicker", ng=8)
        sheet.rppd(f"RT{tail}", "VDD", f"T{tail}", "1e-6", "19u", "5k, 0.1 V like RPB")

    # input pairs, bulk to own source
    sheet.pmos("M1A", "Y", "INP", "S1A", "80u", "2u", "W/L 40, Vsg 0.9 V at slow, bulk to own source",
               ng=4, b="S1A")
    sheet.pmos("M1B", "X", "INN", "S1B", "80u", "2u", "twin of M1A, bulk to own source", ng=4, b="S1B")
    sheet.rppd("RS1", "S1A", "S1B", "1e-6", "165u", "43k, pair cuts off near 1 V differential")
    sheet.pmos("M2A", "Y", "FBN", "S2A", "80u", "2u", "matches pair 1 so the distortion cancels",
               ng=4, b="S2A")
    sheet.pmos("M2B", "X", "FBP", "S2B", "80u", "2u", "matches pair 1 so the distortion cancels",
               ng=4, b="S2B")
    sheet.rppd("RS2", "S2A", "S2B", "1e-6", "165u", "twin of RS1")

    # mirror load
    sheet.nmos("MLX", "X", "X", "LX", "160u", "4u",
               "load 40 uA, large area for flicker, X under 1.02 V at slow", ng=16)
    sheet.rppd("RLX", "LX", "VSS", "1e-6", "14.2u", "3.8k, 0.15 V degeneration for noise")
    sheet.nmos("MLY", "Y", "X", "LY", "160u", "4u", "mirror output, twin of MLX", ng=16)
    sheet.rppd("RLY", "LY", "VSS", "1e-6", "14.2u", "twin of RLX")

    # output stage and compensation
    sheet.nmos("M6", "OUT", "Y", "VSS", "40u", "1u", "130 uA, gm for the output pole with 15 pF", ng=8)
    sheet.pmos("M7", "OUT", "PB", "S7", "520u", "8u", "130 uA source (13x ref), sources the 100k load",
               ng=52)
    sheet.rppd("R7", "VDD", "S7", "2e-6", "5.5u", "770 ohm, 0.1 V like RPB")
    sheet.rppd("RZ", "Y", "CZ", "1e-6", "150u", "39k, LHP zero near the crossover, PM at ff")
    sheet.cmim("CC", "CZ", "OUT", "18e-6", "18e-6", "0.49 pF Miller, UGF near 9 MHz")

    for index, (net, value) in enumerate(WIRE_LOADS):
        sheet.cpara(f"CP{index + 1}", net, value, f"wire load, {value[:-1]} fF")


if __name__ == "__main__":
    sheet = Sheet("dda", PORTS, __file__)
    build(sheet)
    sheet.write(Path(__file__).parent)
