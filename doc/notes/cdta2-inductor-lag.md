# CDTA2: Q rose when the noisy mirrors got longer

The first low-noise version made MP8 and MP9 4 fingers of 2u/24u and MN6 3u/20u, with MN7 its 31 copies. The cdta2 noise fell to 97 uVrms at tt, but stab_input gave p2 and n2 margins of 34 and 37 deg at slow, and after compensating those the trim bench gave Q = 0.734 and f0 = 9.90 kHz at code 4 at tt, against 0.704 and 10.14 kHz before. At fast q_each_code reached 0.748.

The large gates slowed two paths that the inductor current passes through. The n2 loop crossed at 257 kHz instead of 670 kHz, so MN6 absorbed the Ra current with a lag of about f/f_u, and z2 copies that lag. The DM node of the x2 mirror carried four times the gate area. A lag theta in Y_N lowers the inductor's series resistance by about Q theta and adds theta/(omega gm2) to its inductance, so Q rises and f0 falls together. A whole-filter AC run put about 1.8 % of the Q rise on MP8 and MP9 and 1.7 % on the n2 unit.

We now use one narrow 2u/12u finger for MP8 and MP9 and 2u/12u for MN6, which keeps most of the noise gain (112 uVrms at tt) with less gate area. The nulling resistors RP0 and RN0 went from 50 kOhm to 250 kOhm and 400 kOhm, above 1/gm of the long sinks, which puts the zero in the left half plane.

| Figure (schematic) | tt | slow | fast |
|---|---|---|---|
| stab_input pm_p2, deg | 65.2 | 68.9 | 60.1 |
| stab_input pm_n2, deg (fu_n2) | 75.5 (445 kHz) | 80.6 (587 kHz) | 70.2 (369 kHz) |
| trim q_each_code | 0.714 to 0.718 | 0.715 to 0.721 | 0.715 to 0.717 |
| trim f0_hz at the chosen code | 9998 | 9999 | 10220 |

Q is still about 1.7 % above its earlier value at tt. Shortening MN6 and MN7 further or trimming alpha would take that back, at a cost in noise or in f0.
