# Pair netlist: a comment that stopped the logic

After the enable bit was renamed, a two-line comment above the logic's bridges in `netlist/rudbiq_iq.spice` quoted the old node name in double quotes. With it, a calibration run at typical went to its end with the logic dead (the trim lines at 0 V and no DONE), and a second copy of the same deck made no progress past time zero. The same deck with the comment shortened ran as before. A three-line version without quotes stalled at time zero as well. We did not find which part of ngspice's reading of the deck the comments upset.

The comment above the bridges is now one plain line, and a 30 us run of the whole pair from the same deck passes the supply ramp and the start of reset as the deck without the comment does. The reason for the node name stands in `doc/notes/tune-enable-node-name.md`.
