# cdta1: cmul error at the slow and fast corners

With C_eff read against 1 nF, cmul gave 7.5 % at slow and 10.6 % at fast, while tt read 1.4 %.

The MIM capacitance itself moves by +10 % (wcs) and -10 % (bcs) across the corners, and C_mul = 100 C follows it. The divider ratio and the loop do not cause this error, and trim absorbs it in the filter.

The cmul bench now carries four reference plates identical to C from OUT to an ammeter, and reads the error against 100 times their capacitance at the same corner. This matches the row's definition (deviation from 100 C). The bench still prints C_eff and 100 C at 1 kHz so that the absolute value stays visible. Against this reference the error is 1.5 % at tt, 2.5 % at slow and 0.9 % at fast.
