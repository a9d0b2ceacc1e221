# The filter latched with 12 uA of reference current at slow

With IREF at 12 uA instead of 10 uA, the start-up testbench at slow (ss, 3.0 V, -40 C) settled with OUT - IN = 522 mV and N stuck at 0.48 V (schematic). At 11 uA it read 89 mV.

A DC probe of the same run showed the p1 balance off by 294 nA at 12 uA (6 nA at 10 uA). The z source MZ1 (W/L 1, 4 uA) had 0.41 V across it against an overdrive near 0.5 V, so it sat in triode and lost current, and its cascode line vbpk came from a branch (MB13) that was itself in triode, so vbpk no longer followed VDD. Both the balance and the latch margin of about 0.3 uA (see cdta1-z-latch.md) were gone.

The z source is now W/L 4 (48 um by 12 um) and the NMOS units of the p1 family 12 um by 12 um, so their overdrive is about half. With IREF at 8 and 12 uA the filter now settles in 54 to 77 us at every corner, with OUT - IN between -4.7 and +1.1 mV (startup testbench, schematic, project rows `iref_range_offset` and `iref_range_startup`).
