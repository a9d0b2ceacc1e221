# cdta1: replica ratio lost with unequal finger widths

The first long-L try kept the old finger counts. The tail was 72 um by 6 um in 6 fingers (12 um each) against a 4.8 um single-finger MR3, and the sinks were 4 fingers of 18 um against a 9.6 um MR5. The tail then ran 2 % above 15 times MR3, and OUT moved from -2 to +88 mV at tt (lab operating point of the whole filter, schematic).

The kit's width dependence of the threshold makes narrow and wide fingers carry different current densities at the same gate voltage, so a ratio must be built from identical fingers. The tail is now 15 fingers of the MR3 finger, each sink 15 fingers of which MR5 has 2, and each fold source 15 fingers of which MR1 has 2. With that, the startup bench reads -9.7 mV (tt), -8.4 (slow) and -3.6 (fast).
