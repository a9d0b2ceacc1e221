# Crossings of the operating ranges

The signed-off corners pair slow devices with slow passives, cold, at 3.0 V, and fast with fast,
hot, at 3.6 V. A part can also see the other pairings, so the shortest testbench of each
block was run once at five crossings, outside CI, with `make crossings`. The corners are
defined in `signoff/crossings/rudbiq_crossings.toml`.

| Crossing | MOS | Passives | VDD | Temperature |
|---|---|---|---|---|
| slow_hot | ss | wcs | 3.0 V | 85 C |
| fast_hot_low | ff | bcs | 3.0 V | 85 C |
| fast_mos_slow_passives | ff | wcs | 3.6 V | 85 C |
| slow_mos_fast_passives | ss | bcs | 3.0 V | -40 C |
| fast_mos_cold | ff | bcs | 3.6 V | -40 C |

## Results

All figures come from the schematic, from one `make crossings` run on 2026-12-25 with no
mismatch samples. The trim figures are at the best code, chosen as in the trim testbench.

| Crossing | f0 at code 4, Hz | best code | f0, Hz | Q | cmul % | cmul deg | stab_loop PM / GM | stab_mult PM | stab_dda PM | stab_input worst PM | Re{Y_N}, uS | settle, us | offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 8142 | 7 | 9718 | 0.710 | 1.04 | 4.89 | 82.1 / 13.6 | 85.8 | 66.0 | 68.5 | 48.4 | 142 | 4.0 |
| fast_hot_low | 12140 | 1 | 10176 | 0.715 | 0.68 | 3.76 | 80.1 / 10.8 | 85.4 | 56.2 | 60.1 | 59.3 | 98 | -3.8 |
| fast_mos_slow_passives | 8111 | 7 | 9682 | 0.711 | 0.58 | 4.59 | 82.0 / 13.2 | 85.6 | 65.9 | 68.8 | 48.4 | 148 | -10.5 |
| slow_mos_fast_passives | 12397 | 0 | 9795 | 0.715 | 0.70 | 3.28 | 81.1 / 11.8 | 85.1 | 61.8 | 60.7 | 60.6 | 95 | 0.3 |
| fast_mos_cold | 12358 | 0 | 9763 | 0.717 | 0.42 | 3.09 | 81.1 / 11.4 | 85.0 | 61.6 | 60.4 | 60.6 | 101 | 7.7 |

Every block works at every crossing and every row holds. The untrimmed f0 spans 8.11 to
12.40 kHz against 9.93 kHz at typical, -18 % to +25 %, which is wider than the signed-off
corners show (8.31 to 12.12 kHz). f0 follows 1/(R C), and the crossings that pair slow or hot
passives with any MOS set the low end. The trim table still covers the spread, but with little
room at the low end: fast_mos_slow_passives reaches 9.68 kHz at the top code, 0.9 % above the
9.6 kHz limit, and slow_hot 9.72 kHz. The gain margin of the filter loop is smallest at
fast_hot_low (10.8 dB), as at the fast corner.
