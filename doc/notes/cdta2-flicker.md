# CDTA2: flicker noise of the X chain and the n2 unit

A current noise at X or at n2 reaches OUT about alpha times as strongly as one at N. In the first schematic the p2 sink pair (MP6, MP7), the x2 mirror (MP8, MP9), the p2 bias and its replica (MP5, MP14), the X sink pair (MP15, MP10) and the n2 unit and its bias (MN6, MN5) all ran at 1.5 to 2 uA with L = 4 um. Their flicker noise gave 252 uVrms of the 473 uVrms at OUT (dr bench, tt, schematic, .noise from 100 Hz to 20 kHz summed over the devices' noise sources).

At a fixed current the flicker current of a MOS in strong inversion falls as 1/L and hardly depends on W, so we lengthened the devices whose noise is scaled by alpha and kept their saturation voltage where the swing needs it.

| Devices | Before | After | Headroom check |
|---|---|---|---|
| MP5, MP14, MN5, MN8 (PMOS sources) | 2u/4u per finger | 2u/24u per finger, on a new line VBL | RDV, DR and N2 leave over 1 V |
| MP6, MP7 (p2 sinks) | 2u/4u per finger | 2u/24u per finger | RDV and D7 sit at VCM |
| MP8, MP9 (x2 mirror) | 4 fingers of 2u/4u | 1 finger of 2u/12u | cascodes on VBC unchanged |
| MP15, MP10 (X sinks) | 6u/12u per finger | 12u/24u per finger | Vdsat unchanged for X low |
| MN6, MN7 (n2 unit and z2) | 4u/4u | 2u/12u | MN7 carries little current when N is low |

The sources moved to VBL, a reference made of MB5 and a diode MB6 of the same length, because their current ratio to the 4 um diode on VBP would not hold. MN8 moved with MN5, so the noise of VBL still cancels at N (MN5 is copied alpha times by z2 and MN8 sources the same current), as it does at X between MP5 and MP14.

| Figure (schematic) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| cdta2 devices at OUT, uVrms (.noise of the dr deck) | 252 | 112 | 265 | 111 | 232 | 110 |
| dr noise_uvrms | 472.8 | 418.6 | 474.0 | 413.6 | 455.6 | 409.3 |
| dr dr_db | 63.77 | 64.84 | 61.98 | 63.78 | 64.67 | 65.60 |

The largest cdta2 terms are now MN6 (46 uVrms at tt), MP8 and MP9 (41 each) and MP10 and MP15 (34 each, half of it channel thermal noise). The rest of the filter's noise comes from cdta1.

Note that the noise analysis lists a total for each MOS and resistor beside its separate sources, and these totals come out larger than the sum of their sources (twice as large for the rppd resistors). Only the separate sources add up to onoise_total, so the figures above sum those.
