# cdta1: bias units and regulation tails out of saturation at slow

At slow (ss, 3.0 V, -40 C, IREF 10 uA) the operating point of the whole filter had the vbpk unit MB13 at 58 mV of Vds against 180 mV of Vdsat (3.82 uA where 4 uA was meant), and the tails of the p1 and n1 regulation amplifiers, MP7 and MN7, at 187 and 206 mV against 260 mV. The sheets called all three saturated. The units were long (12 um) degenerated copies of MB0, and the narrow vbpk diode MB14 (1.2/4 um) needs about 1.85 V of Vsg cold, which left MB13 almost nothing.

MB13 is now a short 32/2 um unit with no degeneration, fed from a new tail bias line vbt: MB16 copies 5 uA of MB3 into the diode MB15 (40/2 um, W/L 20), which keeps the Vdsat of everything on vbt near 0.1 V cold. MP7 (80/2 um) and MN7 (20/2 um) take their gates from vbt too, at 10 and 2.5 uA. The n1 mirror pair MN8 and MN9 went to 16/4 um and the vbnc unit MR6 to 16/1 um for the same reason. The headroom bench (worst Vds - Vdsat over every source, mirror, cascode and pair, from a settled transient) now reads, at slow, 81.6 mV at 10 uA (MP7), 95.6 mV at 8 uA (MP7) and 53.2 mV at 12 uA (cdta1 MN2); MB13 keeps 462 mV. The figures are from `signoff sim signoff/rudbiq.toml headroom --corner slow --at iref=8u,10u,12u`, on the core's schematic, whose operating point the capacitance-only extraction leaves unchanged.
