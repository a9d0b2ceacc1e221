# calfe: select decoder in binary order against the logic's Gray order

The first calfe sheet decoded its two select bits in binary order: 01 closed S_p, 10 closed S_0 and 11 closed S_n. The logic drives the wave in Gray order, so that every step of it changes one select bit and a skew between the two bits never passes through the signal input: 00 signal, 01 +a, 11 0, 10 -a. Together the two would have put -a on INA in the middle phases and 0 in the minus phases, a wave whose fundamental is neither centred nor of the amplitude the detector's threshold assumes.

The decoder now follows the logic: S_0 is SEL0 and SEL1, S_n is SEL1 and not SEL0, S_p is SEL0 and not SEL1, and S_sig is neither. The calfe bench sets each switch by its Gray code (xlp 01, xl0 11, xln 10) and prints each one's resistance, so a decoder in another order reads an open switch.
