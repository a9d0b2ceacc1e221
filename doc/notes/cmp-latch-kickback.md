# Comparator: latch kickback on the preamplifier output

In the first cut the StrongARM latch took PO and VREF on its input gates directly. With OUT 1 mV below the stored level, PO sat 50 mV above VREF and DEC still came out high. When the clock rose, the latch's input pair coupled its falling drains into PO, which has only about 20 fF and a 1 MOhm source, and the step was larger than the signal. VREF is a diode node, so it hardly moved and the kickback acted as an offset of the latch.

We put a small differential pair with diode loads (MJ1 to MJ4, 2.5 uA) between PO and the latch. Both latch inputs now see the same low impedance, and PO only sees the gate of MJ1. Both decisions at +-1 mV come out right at every corner.
