# Offset under mismatch: the p1 balance by matching

A start-up run with 24 mismatch samples gave an OUT - IN offset of sigma 35 mV at tt, 38 mV at slow and 32 mV at fast (schematic), against a budget of 12 mV. The nominal row read about 5 mV because it ran without mismatch.

We found the sources by running the startup testbench with mismatch switched off (`mm_ok=0`) on every kit device except one group at a time, 24 to 40 fixed seeds each, at tt. The rppd model's mismatch is about 1.9 %·um for one resistor (two 0.5 um by 19 um units differ by 0.9 % sigma), so the small degeneration resistors dominated, not the transistors:

| Group (schematic, tt, mV sigma at OUT) | first cut | after the change |
|---|---|---|
| p1 sink, z source and the conversion branch (RP1, RZ1, RB9, RB10 and their devices) | 30 | 6.9 |
| class-A output replica (MR1 to MR5, RR1) | 11 | 3.6 |
| fold degeneration RT3, RT4 | 15 | 2.7 |
| p1 regulation amplifier | 5.4 | 3.5 |
| divider, Thevenin units against the VREF replica | 11 | 2.3 |
| cdta2, p2 copy chain into X | 8 to 9 | 5.5 |
| cdta2, n2 unit and z2 | 5.6 | 3.8 |
| DDA load degeneration | 6.7 | 2.0 |

A current error at p1 or z leaves x1b 100 times larger, and one at X reaches N 31 times through z2, so those two balances need a few parts in 10^4. We kept the balance without a servo (the design review explains why) and made matching resistor-dominated: every current that meets at p1 and z comes from one NMOS reference through degenerated mirrors with 3 um wide rppd, the NMOS units are 12 um by 12 um, the replica runs at 8 of 15 fingers, the p2 copy chain in cdta2 has 2 um wide 75 kOhm degeneration, and the n2 unit and z2 are 20 um long. The divider's Thevenin and replica units are 2 um wide and the DDA's load resistors 4 um wide.

Three attempts are recorded, each with 30 fixed seeds of our own at every corner (startup testbench, schematic):

| Attempt | sigma tt / slow / fast, mV | mean tt / slow / fast, mV |
|---|---|---|
| 1. cdta1 family, replica, divider and DDA resistors | 12.7 / 14.3 / 11.2 | -11.6 / -16.8 / -5.9 |
| 2. plus the cdta2 copy chain and z2 | 9.6 / 10.5 / 8.8 | -12.2 / -17.6 / -6.3 |
| 3. plus a cascode that holds the tail replica's drain at the tail's level, and the larger p1 pair | 10.9 / 11.9 / 10.0 | -4.9 / -7.4 / -1.4 |

The third attempt took the mean to within a few millivolts (its nominal offset is -3.0, -5.2 and +0.2 mV), and the rest is spread. The `offset` row's own 30 seeds give mean plus and minus 3 sigma of -42.1 to +40.4 mV at tt, -47.5 to +42.4 mV at slow and -35.9 to +39.9 mV at fast, so sigma is 12.6 to 15 mV and the row stays in `signoff/pending`. Wider resistors again (4.5 um) took the p1 balance group from 6.9 to 5.5 mV, which did not show in the total within the sampling error of 30 samples, at 18,000 um2 more rppd. Meeting 12 mV needs about twice the area of every group above, or a different balance.
