# cdta1: n1 common gate in triode at the slow corner

At the slow corner (3.0 V, -40 C) the n1 local loop never crossed 0 dB in stab_input. The n1 common-gate device had 3 mV across it and n1 sat at 0.96 V instead of VREF.

The n1 mirror diode (PMOS, 1 uA, w 1 um, l 4 um) needed 1.49 V of gate drive plus its 0.5 V degeneration, which left its drain near 1.0 V, level with n1. We widened the diode and its copy to 4 um, which lifts the drain to about 1.3 V at slow and keeps the degeneration unchanged.
