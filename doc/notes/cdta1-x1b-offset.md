# cdta1: DC current out of x1b

The first operating point put 6.5 to 12 uA of DC current out of x1b into N. In the filter that would give over 100 mV of offset at OUT.

Each class-A output is the fold source minus half the tail minus the sink. These came from one NMOS diode through plain mirrors whose drains sat at 0.33 to 1.85 V against 0.92 V at the diode, so channel-length modulation left about 4 uA of error on each side, with the same sign on both outputs.

The sinks now take their gate from a replica branch of one output at 1/7.5 scale (fold source copy, fold cascode, half-tail copy, sink cascode and sink diode), so a sink carries the fold current minus half the tail at matched drain voltages. The x1b DC current is now -0.4 uA at tt, +3.0 uA at slow and -3.3 uA at fast (cmul fixture, schematic). The remaining part comes mostly from the tail mirror and needs a second pass.
