# cdta1: DC balance at p1 and offset at OUT

The startup bench read -2 mV (tt), -63 mV (slow) and +46 mV (fast) at OUT (schematic). Two DC errors added at x1b, and at tt they happened to cancel.

The first was a p1 imbalance of 25 to 40 nA. The z source MZ1 was at the edge of triode at every corner (0.40 V across it with 0.39 V needed at tt), so it gave about 0.5 % less than the p1 sink asked for. The loop made up the difference with about 3 uA out of x1a, and x1b carried the same current with the opposite sign. A narrower z cascode bias diode MB14 (1.2 um by 4 um) and a wider cascode MZ2 (8 um) now give MZ1 0.13 V of margin at slow and 0.25 V at fast, and x1a carries 0.2 to 0.5 uA.

The second was the common-mode current of the output stage. The half-tail replica MR3 has its drain at vbns (0.95 V), while the tail sits at 0.45 V at slow, so channel-length modulation left 15 times MR3 about 5 uA above the tail at slow. The long tail and replica (L = 12 um) cut this to 0.3 uA.

| Corner | offset_mv before | after | x1b DC before (uA) | after (uA) |
|---|---|---|---|---|
| tt | -2.1 | -9.7 | -0.4 | 0.0 |
| slow | -63.4 | -8.4 | 2.8 | 0.1 |
| fast | 46.1 | -3.6 | -3.4 | -0.4 |

Offset is from the startup bench and x1b DC from the lab operating point of the whole filter (schematic). The remaining few millivolts at OUT come from outside cdta1. The old -2 mV at tt was a cancellation of the two errors above. Driving N from a DC source with plus or minus 0.3 uA into p1 (block fixture, schematic), x1b now holds its current from 0.30 to 2.34 V at slow (before 0.38 to 2.30 V) and from 0.42 to 2.50 V at fast (before 0.50 to 2.50 V). The margin against the z latch is larger, because the loop no longer spends 3 uA of x1a on the DC balance.
