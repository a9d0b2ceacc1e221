# Trim: string values against the sheet-resistance formula

The first strings were sized from the kit's typical formula, R = 70e-6/w + 260 l/(w + 6e-9), with 1 kOhm allowed for the switch. At tt every code came out 1.25 % low (686 kOhm at code 0 against 695 kOhm).

The rppd model at tt gives about 1.2 % less than the 260 Ohm per square of the formula, and the switch measured 533 Ohm rather than 1 kOhm. We now divide every segment length by 0.988 and subtract 533 Ohm from the base units. The measured values at tt are within 0.05 % of 563 kOhm / F(code) at every code.
