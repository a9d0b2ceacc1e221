# cdta1: z latched low at the fast corner

At the fast corner the operating point came up with z at 0.72 V, the p1 common-gate device in triode and p1 pulled down to z, so x1b carried no signal (cmul read C_eff near zero).

The z sources (4 uA plus the n1 mirror copy of 1 uA) must match the 5 uA p1 sink closely, because the divider loop can only correct about 0.3 uA at p1 (x1a saturates near 28 uA, and k = 1/100). The PMOS cascodes of the z sources shared the fold cascode line, which was set by an rhigh drop. At 85 C that line moved so far that the degenerated z sources fell into triode and lost 0.8 uA, and z collapsed.

We gave the z sources and the n1 mirror their own cascode line (vbpk), made from a narrow PMOS diode behind the same rppd drop as the sources, so the headroom of the degenerated devices tracks over corners. The fold cascode and sink cascode lines also use rppd now. Note that the latched state still exists if the p1 balance is off by more than about 0.3 uA, so start-up and mismatch need a check at the filter level.
