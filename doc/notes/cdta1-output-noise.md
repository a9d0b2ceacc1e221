# cdta1: output noise of the multiplier core

In the whole filter at code 4, cdta1 put 397 uVrms (tt), 389 (slow) and 389 (fast) of the 472, 473 and 455 uVrms at OUT (.noise of the dr deck, 100 Hz to 20 kHz, schematic). The dr bench read 63.8, 62.0 and 64.7 dB.

Two groups made most of it. The first was the replica branch that biases the class-A sinks (MR1, MR3, MR5 at 1/7.5 scale). Its own noise reaches both sinks 7.5 times larger, and the divider loop moves the x1a part over to x1b, so x1b carries it 15 times. MR5 and MR3 gave 201 and 187 uVrms at tt. The second was the p1 balance: the p1 sink, the z source and the branch that turns the NMOS reference into the PMOS z source gate (MP1, MZ1, MB9, MB10 and their resistors, about 100 uVrms each). A current noise at p1 or z reaches x1b 100 times.

For a replica at scale 1/s with a fixed overdrive, the noise it puts on x1b goes as sqrt(s)/L, so length is the cheap knob. We made the replica, the sinks, the tail and the fold sources long (L = 12, 12, 12 and 4 um) with equal fingers, so the ratios still hold. The p1 sink, the z source and their references are now built from 3 um by 12 um units. The conversion branch runs at 12 uA, three times the z source, which cuts its noise at z by 0.58 for 8 uA more current. The fold sources and sinks came out about 3 and 2 uA lower than before, so the filter draws only 1.4 uA more at tt (startup idd_ua 731.2 against 729.8).

| Step (schematic, whole filter) | cdta1 uVrms tt | slow | fast |
|---|---|---|---|
| before | 397 | 389 | 389 |
| replica, sinks and tail at L = 6 | 293 | 273 | 308 |
| plus p1 and z devices at 9 times the area | 203 | 188 | 212 |
| plus replica at L = 12, conversion branch at 12 uA | 168 | 153 | 177 |

With the final cell the dr bench reads 67.5 dB (tt), 66.5 (slow) and 68.3 (fast) with 307, 304 and 300 uVrms. The largest cdta1 terms are now the thermal noise of RP1 (71 uVrms at tt) and RZ1 (58). The next step would be more degeneration drop, which needs wider p1 sink and z source devices to keep their headroom at slow.

Note that the unsuffixed onoise_total entry of each PSP device and each rppd resistor in the ngspice noise printout does not add up with the rest, and for a resistor it is twice the true figure. Rank by the root sum square of a device's named parts (flicker, idid, body thermal noise and so on), whose total matches onoise_total.
