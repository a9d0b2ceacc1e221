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

Every figure below comes from the filter with the extracted core (`build/layout/mcore.gds`,
capacitance only) and the other blocks on the schematic, from one `make crossings` run on
2026-12-25 with no mismatch samples. The trim figures are at the best code, chosen as in the
trim testbench. The offset columns are OUT - IN at IREF 10, 8 and 12 uA.

| Crossing | f0 at code 4, Hz | best code | f0, Hz | Q | cmul % | cmul deg | stab_loop PM / GM | stab_mult PM | stab_dda PM | stab_input worst PM | Re{Y_N}, uS | settle, us | offset, mV | at 8 / 12 uA, mV | psrr, dB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 8135 | 7 | 9716 | 0.711 | 1.01 | 4.94 | 80.6 / 13.2 | 85.5 | 66.0 | 63.2 | 48.1 | 75 | -7.3 | -5.7 / -11.4 | 40.2 |
| fast_hot_low | 12138 | 1 | 10166 | 0.716 | 0.46 | 3.85 | 78.6 / 10.6 | 85.2 | 56.2 | 56.6 | 59.2 | 54 | -3.5 | -2.8 / -4.6 | 41.5 |
| fast_mos_slow_passives | 8117 | 7 | 9696 | 0.714 | 0.57 | 4.65 | 80.4 / 12.9 | 85.3 | 65.9 | 62.3 | 48.3 | 73 | -2.2 | 0.4 / -5.1 | 43.6 |
| slow_mos_fast_passives | 12383 | 0 | 9773 | 0.715 | 0.32 | 3.37 | 79.5 / 11.7 | 84.9 | 61.8 | 54.0 | 60.5 | 56 | -3.8 | -6.0 / -2.9 | 43.3 |
| fast_mos_cold | 12350 | 0 | 9746 | 0.717 | 0.07 | 3.18 | 79.4 / 11.3 | 84.7 | 61.7 | 52.6 | 60.5 | 54 | 2.4 | 1.6 / 1.7 | 43.8 |

Every block works at every crossing and every row holds. The untrimmed f0 spans 8.12 to
12.38 kHz, and the top code still reaches 9.70 kHz at fast_mos_slow_passives, 1 % above the
9.6 kHz limit. The gain margin of the filter loop is smallest at fast_hot_low (10.6 dB), as at
the fast corner. The supply rejection at slow_hot fell from 41.0 to 40.2 dB with the drawn core,
0.2 dB above its limit, because p1 and z now carry wiring capacitance to the rails (design
review V5). An earlier run of this set, with `rshunt=1e13`, stopped the start-up run at
fast_mos_slow_passives and 12 uA with "timestep too small". With `rshunt=1e12` it settles
(`doc/notes/mcore-resistor-body-nets.md`).

### Distortion and dynamic range at the crossings

`dr` and `thd` ran once at each crossing on the drawn core after the bias repairs
(`signoff sim signoff/crossings/rudbiq_crossings.toml dr thd --corner CROSSING --samples 0`,
2026-12-25, extracted core, calfe in the path at its receiving levels). Full scale is the 2 kHz
output amplitude at 1 % THD, and DR is its RMS over the output noise from 100 Hz to 20 kHz.
Both were measured at code 4, not at the code that a part at the crossing would trim to.

| Crossing | THD at 0.8 Vpp, 2 kHz, dB | full scale, Vpp | noise, uVrms | DR, dB |
|---|---|---|---|---|
| slow_hot | -74.5 | 1.758 | 192.6 | 70.2 |
| fast_hot_low | -83.6 | 1.757 | 191.2 | 70.2 |
| fast_mos_slow_passives | -78.9 | 2.211 | 191.7 | 72.2 |
| slow_mos_fast_passives | -83.8 | 1.888 | 159.7 | 72.4 |
| fast_mos_cold | -83.9 | 2.306 | 159.3 | 74.2 |

Every crossing meets the 66 dB DR limit and the -50 dB THD limit. Hot at 3.0 V the output
clips earlier and the noise is higher, so DR falls to 70.2 dB at slow_hot and fast_hot_low,
under the 72 dB stretch goal.

### Before the core was drawn

The same run on the schematic, after the bias and reference change (the psrr figures of
slow_hot and fast_hot_low from a second run of that testbench with the 1 pF VCM load):

| Crossing | f0 at code 4, Hz | best code | f0, Hz | Q | cmul % | cmul deg | stab_loop PM / GM | stab_mult PM | stab_dda PM | stab_input worst PM | Re{Y_N}, uS | settle, us | offset, mV | at 8 / 12 uA, mV | psrr, dB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 8137 | 7 | 9718 | 0.712 | 1.16 | 4.88 | 82.1 / 13.4 | 85.8 | 66.0 | 63.2 | 48.1 | 75 | -6.6 | -5.4 / -10.2 | 41.0 |
| fast_hot_low | 12140 | 1 | 10170 | 0.717 | 0.65 | 3.77 | 79.9 / 10.7 | 85.5 | 56.2 | 56.6 | 59.2 | 55 | -4.3 | -3.7 / -5.3 | 41.5 |
| fast_mos_slow_passives | 8120 | 7 | 9699 | 0.714 | 0.74 | 4.59 | 81.9 / 13.1 | 85.7 | 65.9 | 62.3 | 48.3 | 73 | -1.6 | 0.6 / -4.3 | 42.1 |
| slow_mos_fast_passives | 12386 | 0 | 9776 | 0.716 | 0.50 | 3.30 | 81.0 / 11.6 | 85.2 | 61.8 | 54.0 | 60.5 | 56 | -5.4 | -7.7 / -4.7 | 41.8 |
| fast_mos_cold | 12353 | 0 | 9750 | 0.718 | 0.22 | 3.10 | 80.9 / 11.2 | 85.0 | 61.7 | 52.6 | 60.5 | 54 | 0.6 | 0.0 / -0.2 | 43.4 |

## Mismatch runs outside CI

The signed-off rows of f0, Q and the multiplier use five samples at typical. The same testbenches
were run once with 30 fixed-seed samples at slow and at fast (`signoff sim ... --samples 30`,
schematic, 2026-12-25):

| Corner | f0 at the best code, Hz | Q at the best code | Q over every code | cmul % | cmul deg |
|---|---|---|---|---|---|
| slow | 9864 to 9958 (code 7) | 0.708 to 0.714 | 0.708 to 0.719 | 0.22 to 1.11 | 4.11 to 4.28 |
| fast | 10115 to 10201 (code 1) | 0.716 to 0.722 | 0.716 to 0.724 | 0.17 to 0.68 | 3.57 to 3.76 |

Every sample holds every limit.

## Settling

The start-up testbench reads OUT at 1 ms and its drift over the last 0.2 ms. A 5 ms run of the
same testbench at slow (schematic) gave OUT - IN = -5.198 mV at 5 ms, the same to the microvolt
as at 1 ms, so the offset rows read a settled state.
