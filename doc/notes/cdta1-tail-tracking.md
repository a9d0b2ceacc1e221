# cdta1: tail at long L against a short IB diode

With the tail and its replica moved to L = 12 um while the IB diode MB0 stayed at 2 um, the tail current changed across corners relative to IB. At fast it rose from 61 to 65 uA, which raised f_U and cut the filter loop's gain margin from 10.9 to 10.5 dB (stab_loop, fast, schematic). At slow it fell, so f_U went down.

MB0 and every device that mirrors it (MB1, MB5, MP7, MN7 and the tail) now use L = 12 um, and the tail is back at 59 to 60 uA at all three corners. Then f_U is 288, 265 and 314 kHz (stab_mult, tt, slow, fast), a little under its old values, and gm_db at fast is 10.8 dB. The last 0.1 dB is spread over several small loads. Shorter sinks (L = 6 um) gave nothing back and shorter fold sources (L = 2 um) only 0.03 dB, so we kept the long devices for the noise.

Note that the p1 amplifier tail MP7 already sat in triode at slow before this change (0.18 V across it). It still does, and it carries 9.3 uA there instead of 8.9 uA.
