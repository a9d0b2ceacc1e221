# Substrate ties above the small NMOS row

Our own LU.b measurement (`scripts/layout_rules.py`) on the first drawn core found one N+ area 20.07 um from the nearest substrate tie, while the kit's DRC deck passed the same GDS. It was MP2, the 10/1 common-gate input device between p1 and z, in cdta1's small NMOS row (one 10 um finger at x = 82 um, y = 237 to 247 um). That row had ties only in the channel below it, so the top ends of its tall fingers were out of reach by a Euclidean distance, which is what the rule states.

The channel above the row now carries a VSS track with ties in the gaps between devices. The farthest N+ point of the core is now 16.2 um from a tie, and DRC and LVS still pass.
