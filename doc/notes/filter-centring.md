# Filter: f0 and Q at the first integration

With every block in transistors, the trim testbench at typical gave f0 = 10.83 kHz at code 4, 6 % above the intended 10.2 kHz, and Q = 0.687 at every code. At the fast corner the lowest code still gave 10.43 kHz, over the 10.4 kHz limit.

Two values of the plan were off. The inductor's gm2 came out at 56 uS against the 53 uS that the plan assumed, because the z2 mirror ratio and the string at code 4 (F = 1.023) give 31/551 kOhm. The multiplier's series loss also took a little more Q than the plan's 2.5 %.

We raised Ca from 20 pF to 21.4 pF (three 7.13 pF plates), which raises Q by the square root of the ratio, and the strings' nominal resistance from 563 kOhm to 584 kOhm at F = 1, which lowers f0 without moving Q. The trim testbench (schematic) now gives f0 = 10.14 kHz at code 4 and Q = 0.704 at typical, and the best codes give 10.16 kHz at slow (code 7) and 9.76 kHz at fast (code 0).
