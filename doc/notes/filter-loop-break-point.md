# Filter loop: where to break it

The first stab_loop testbench broke the loop at the DDA's N gate, as the plan suggests. At typical it read a last unity-gain crossing near 6 MHz with the phase at +194 deg, which looks like 14 deg of margin, while the square-wave transient showed no ringing at all.

The reading was wrong, not the circuit. N also reaches the DDA through Cf and IN, and IN sits behind the 1 kOhm source, so the loop opened at the N gate still holds a positive path N, Cf, IN, DDA, C, x1b, N whose gain exceeds one above 1 MHz. The open system then has a right-half-plane pole and the phase margin of that return ratio means nothing.

The testbench now breaks the loop where OUT drives the multiplier (the OUTMUL branch of rudbiq_core), which opens every path through the multiplier at once, and uses Middlebrook's double injection because neither side is negligible there. At typical this gives 82 deg of phase margin at 1.6 MHz and 12.8 dB of gain margin at 7.1 MHz (stab_loop, schematic).
