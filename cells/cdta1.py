#!/usr/bin/env python3
"""Writes cells/cdta1.sch and cells/cdta1.sym: p1 and n1 inputs, z node and folded transconductor."""
from pathlib import Path

from sheet import Sheet, rhigh_length, rppd_length, um

PORTS = [("P", "in"), ("N", "in"), ("X1A", "out"), ("X1B", "out"),
         ("VREF", "in"), ("IB", "in"), ("VDD", "inout"), ("VSS", "inout")]

# widths and lengths in um, resistors in ohm, capacitor sides in um
P = dict(
    # output transconductor
    wt=144, lt=12, wpair=20, lpair=1, rdeg=2e3,
    wfold=120, lfold=4, rfold=25e3 / 7.5,
    wpc=20, lpc=1, wnc=18, lnc=1, wns=144, lns=12,
    cz_w=16.5,
    # inputs
    wcp=10, lcp=1, wcn=2, lcn=1,
    wa=10, la=1, wal=4, lal=2, wat=24, lat=12, rcp=150e3, ccp_w=31.6,
    wan=4, lan=1, wanl=2, lanl=2, want=6, lant=12, rcn=30e3, ccn_w=31.6,
    rsn_unit=550e3, rsp=110e3, rzt=125e3, rzn=500e3,
    # bias
    rpb=25e3, wkb=1.2, lkb=4, wu=3, lu=12, wz=12, lz=12, rpc=150e3, rnc=60e3, rvz=500e3,
)

FOLD_FINGERS = 15
TAIL_FINGERS = 15
SINK_FINGERS = 15


def metres(microns):
    return f"{microns * 1e-6:g}"


def build(sheet, p):
    def nmos(name, d, g, s, w, l, reason, ng=1):
        sheet.nmos(name, d, g, s, um(w), um(l), reason, ng=ng)

    def pmos(name, d, g, s, w, l, reason, ng=1):
        sheet.pmos(name, d, g, s, um(w), um(l), reason, ng=ng)

    def rppd(name, plus, minus, r, reason, w=0.5):
        sheet.rppd(name, plus, minus, metres(w), um(round(rppd_length(r, w), 2)), reason)

    def rhigh(name, plus, minus, r, reason, w=0.5):
        sheet.rhigh(name, plus, minus, metres(w), um(round(rhigh_length(r, w), 2)), reason)

    def cmim(name, top, bottom, side, reason):
        sheet.cmim(name, top, bottom, metres(side), metres(side), reason)

    # reference and bias lines
    nmos("MB0", "IB", "IB", "VSS", 24, 12, "IB diode, 10 uA, same L as tail for corner tracking")
    nmos("MB1", "pref", "IB", "VSS", 24, 12, "unit copy 10 uA, L of MB0")
    pmos("MB2", "pref", "pref", "spref", 8, 2, "PMOS unit diode 10 uA")
    rppd("RB2", "VDD", "spref", p["rpb"], "0.25 V degeneration, matches fold sources")
    pmos("MB3", "vbnc", "pref", "sbnc", 4, 2, "5 uA for cascode line")
    rppd("RB3", "VDD", "sbnc", 2 * p["rpb"], "half unit degeneration")
    nmos("MB4", "vbnc", "vbnc", "sb4", 2, 1, "NMOS cascode bias diode")
    rppd("RB4", "sb4", "VSS", p["rnc"], "sets sink cascode headroom")
    nmos("MB5", "vbpc", "IB", "VSS", 12, 12, "5 uA for PMOS cascode line, L of MB0")
    pmos("MB6", "vbpc", "vbpc", "sb6", 2, 1, "PMOS cascode bias diode")
    rppd("RB6", "VDD", "sb6", p["rpc"], "tracks fold degeneration drop")
    pmos("MB7", "vbnd", "pref", "sb7", 4, 2, "5 uA into sink reference")
    rppd("RB7", "VDD", "sb7", 2 * p["rpb"], "half unit degeneration")
    nmos("MB8", "vbnd", "vbnd", "sb8", 5 * p["wu"], p["lu"], "sink reference diode, 5 units", ng=5)
    rppd("RB8", "sb8", "VSS", p["rsp"], "same degeneration as p1 sink")
    nmos("MB9", "vbpz", "vbnd", "sb9", 12 * p["wu"], p["lu"], "12 units, 3 times MZ1 to cut its noise", ng=12)
    rppd("RB9", "sb9", "VSS", p["rsn_unit"] / 12, "unit degeneration over 12")
    pmos("MB10", "vbpz", "vbpz", "sb10", 3 * p["wz"], p["lz"], "z source reference diode, 12 uA, large for noise", ng=12)
    rppd("RB10", "VDD", "sb10", p["rzt"] / 3, "same drop as z source degeneration")
    nmos("MB13", "vbpk", "vbnd", "sb13", 4 * p["wu"], p["lu"], "4 units for the z cascode line", ng=4)
    rppd("RB13", "sb13", "VSS", p["rsn_unit"] / 4, "unit degeneration over 4")
    pmos("MB14", "vbpk", "vbpk", "sb14", p["wkb"], p["lkb"], "z cascode bias diode, narrow for MZ1 headroom")
    rppd("RB14", "VDD", "sb14", p["rzt"], "tracks z source degeneration drop")
    rhigh("RB11", "VDD", "vzr", p["rvz"], "VDD/2 for transconductor, gate load")
    rhigh("RB12", "vzr", "VSS", p["rvz"], "VDD/2 for transconductor, gate load")

    # p1 regulated input
    nmos("MP1", "P", "vbnd", "sp1", 5 * p["wu"], p["lu"], "p1 sink 5 units, large for noise", ng=5)
    rppd("RP1", "sp1", "VSS", p["rsp"], "p1 sink degeneration, 0.55 V")
    nmos("MP2", "z", "gp", "P", p["wcp"], p["lcp"], "p1 common gate, weak inversion")
    rppd("RP3", "P", "sp", 10e3, "sense resistor, loop gain test point")
    nmos("MP3", "gp", "sp", "tp", p["wa"], p["la"], "p1 amp pair, gm for 10 MHz loop")
    nmos("MP4", "dp", "VREF", "tp", p["wa"], p["la"], "p1 amp pair, matches MP3")
    pmos("MP5", "dp", "dp", "VDD", p["wal"], p["lal"], "p1 amp mirror load")
    pmos("MP6", "gp", "dp", "VDD", p["wal"], p["lal"], "p1 amp mirror load")
    nmos("MP7", "tp", "IB", "VSS", p["wat"], p["lat"], "p1 amp tail 10 uA, L of MB0")
    rppd("RP2", "gp", "cp", p["rcp"], "sets p1 loop crossover")
    cmim("CP1", "cp", "VSS", p["ccp_w"], "zero well below p1 loop crossover")
    sheet.cpara("CW1", "gp", "10f", "wire load, 10 fF")

    # n1 regulated input
    nmos("MN1", "N", "vbnd", "sn1", p["wu"], p["lu"], "n1 sink 1 uA, one unit")
    rppd("RN1", "sn1", "VSS", p["rsn_unit"], "n1 sink degeneration, 0.55 V")
    nmos("MN2", "nd", "gn", "N", p["wcn"], p["lcn"], "n1 common gate")
    rppd("RN5", "N", "sn", 10e3, "sense resistor, loop gain test point")
    nmos("MN3", "gn", "sn", "tn", p["wan"], p["lan"], "n1 amp pair")
    nmos("MN4", "dn", "VREF", "tn", p["wan"], p["lan"], "n1 amp pair, matches MN3")
    pmos("MN5", "dn", "dn", "VDD", p["wanl"], p["lanl"], "n1 amp mirror load")
    pmos("MN6", "gn", "dn", "VDD", p["wanl"], p["lanl"], "n1 amp mirror load")
    nmos("MN7", "tn", "IB", "VSS", p["want"], p["lant"], "n1 amp tail 2.5 uA, L of MB0")
    rppd("RN2", "gn", "cn", p["rcn"], "sets n1 loop crossover")
    cmim("CN1", "cn", "VSS", p["ccn_w"], "zero well below n1 loop crossover")
    sheet.cpara("CW2", "gn", "10f", "wire load, 10 fF")
    sheet.cpara("CW3", "N", "50f", "wire load, 50 fF")
    pmos("MN8", "nd", "nd", "snd", 8, 8, "n1 mirror diode 1 uA, wide for n1 headroom, large for noise")
    rppd("RN3", "VDD", "snd", p["rzn"], "n1 mirror degeneration, 0.5 V")
    pmos("MN9", "cnz", "nd", "snz", 8, 8, "n1 mirror copy into z")
    rppd("RN4", "VDD", "snz", p["rzn"], "n1 mirror degeneration, 0.5 V")
    pmos("MN10", "z", "vbpk", "cnz", 2, 1, "cascode for R_z")

    # z node
    pmos("MZ1", "czt", "vbpz", "szt", p["wz"], p["lz"], "z source 4 uA = p1 minus n1 bias, large for noise", ng=4)
    rppd("RZ1", "VDD", "szt", p["rzt"], "z source degeneration, 0.5 V")
    pmos("MZ2", "z", "vbpk", "czt", 8, 1, "cascode for R_z, wide for MZ1 headroom")
    cmim("CZ1", "z", "VSS", p["cz_w"], "C_z, sets f_U")
    sheet.cpara("CW4", "z", "20f", "wire load, 20 fF")

    # transconductor
    nmos("MT1", "tail", "IB", "VSS", p["wt"], p["lt"], "tail 60 uA, 15 fingers of the MR3 unit", ng=TAIL_FINGERS)
    rppd("RT5", "z", "zg", 10e3, "sense resistor, loop gain test point")
    nmos("MT2", "fa", "zg", "sa", p["wpair"], p["lpair"], "pair, 30 uA each", ng=2)
    nmos("MT3", "fb", "vzr", "sb", p["wpair"], p["lpair"], "pair, matches MT2", ng=2)
    rppd("RT1", "sa", "tail", p["rdeg"], "degeneration steadies gm1")
    rppd("RT2", "sb", "tail", p["rdeg"], "degeneration steadies gm1")
    pmos("MT4", "fa", "pref", "sfa", p["wfold"], p["lfold"], "fold source 75 uA, long L, MR1 finger", ng=FOLD_FINGERS)
    rppd("RT3", "VDD", "sfa", p["rfold"], "fold degeneration 0.25 V")
    pmos("MT5", "fb", "pref", "sfb", p["wfold"], p["lfold"], "fold source 75 uA, long L, MR1 finger", ng=FOLD_FINGERS)
    rppd("RT4", "VDD", "sfb", p["rfold"], "fold degeneration 0.25 V")
    pmos("MT6", "X1A", "vbpc", "fa", p["wpc"], p["lpc"], "fold cascode 45 uA", ng=2)
    pmos("MT7", "X1B", "vbpc", "fb", p["wpc"], p["lpc"], "fold cascode 45 uA", ng=2)
    nmos("MT8", "X1A", "vbnc", "ca", p["wnc"], p["lnc"], "sink cascode, low Vdsat", ng=2)
    nmos("MT9", "X1B", "vbnc", "cb", p["wnc"], p["lnc"], "sink cascode, low Vdsat", ng=2)
    pmos("MR1", "rc", "pref", "sr1", p["wfold"] * 2 / FOLD_FINGERS, p["lfold"], "fold replica, 2 of 15 fingers, long L for noise", ng=2)
    rppd("RR1", "VDD", "sr1", p["rpb"], "same drop as fold source")
    pmos("MR2", "vbns", "vbpc", "rc", 4, p["lpc"], "replica of fold cascode")
    nmos("MR3", "vbns", "IB", "VSS", p["wt"] / TAIL_FINGERS, p["lt"], "half-tail replica, 1 of 15 fingers, long L for noise")
    nmos("MR4", "vbns", "vbnc", "rs", 2.4, p["lnc"], "replica of sink cascode")
    nmos("MR5", "rs", "vbns", "VSS", p["wns"] * 2 / SINK_FINGERS, p["lns"], "sink replica diode, 2 of 15 fingers, long L for noise", ng=2)
    nmos("MT10", "ca", "vbns", "VSS", p["wns"], p["lns"], "class A sink 45 uA, long L, MR5 finger", ng=SINK_FINGERS)
    nmos("MT11", "cb", "vbns", "VSS", p["wns"], p["lns"], "class A sink 45 uA, long L, MR5 finger", ng=SINK_FINGERS)


if __name__ == "__main__":
    sheet = Sheet("cdta1", PORTS, __file__)
    build(sheet, P)
    sheet.write(Path(__file__).parent)
