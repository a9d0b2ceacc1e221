# cdta2: p2 loop margin after the copy chain was degenerated

Degenerating the p2 sink MP6 and its copy MP7 (and the x2 mirror MP8, MP9) with 75 kOhm took the p2 loop's phase margin from 62 to 45 deg at tt (stab_input, schematic). The larger source impedance lowers the sink's transconductance and moves the loop's non-dominant poles closer.

The nulling resistor RP0 went from 250 kOhm to 400 kOhm, like RN0, which puts the Miller zero back below the crossover. The p2 margin is now 58.8, 57.6 and 56.5 deg at tt, slow and fast. A larger Miller capacitor (24 um) gave 76 to 81 deg but slowed the loop enough to cost 1.6 dB of supply rejection at 10 kHz (filter-supply-rejection.md), so it stays at 18 um.
