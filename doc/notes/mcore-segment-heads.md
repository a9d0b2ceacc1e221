# Head resistance of resistor segments

The first extracted core moved the filter's offset (startup testbench, OUT - IN) from -3.0 to +3.8 mV at tt and from +0.2 to +6.4 mV at fast. The layout draws each long rppd as serial segments, and every segment has its own head resistance (about 70e-6/w ohm, 23 ohm at 3 um), which the schematic's single resistor has only once. The resistors of one mirror family got different numbers of segments per micrometre, so their ratios moved by a few 0.01 %, and the p1 balance amplifies such an error about 100 times.

Shortening the segments of the p1 family by the heads made it worse (+9.1 mV at tt). An operating-point comparison of schematic and extracted core showed why: the fold sources' drop over RT3 and RT4 was 0.68 mV larger than on the schematic while the replica's RR1 was right. RT3 and RT4 are each drawn as two halves in series, 0.7 % high from the second head, and RR1 had lost its own 0.4 % head error to the new rule, so the fold sources no longer matched the tail replica.

Every DC-carrying rppd drawn in segments is now shortened by its extra heads (`rppd.head_length()` in `cells/rppd.py`, used by `layout/cdta1.py`), the halves of RT3 and RT4 included. The transconductor's degeneration RT1 and RT2 are single segments. Only the two sense resistors that feed gates (RN5 and RT5) keep their heads, which carry no current. The extracted offset read -2.9, -5.4 and +0.7 mV at tt, slow and fast in the same testbench runs, against -3.0, -5.2 and +0.2 mV on the schematic, and -2.5, -5.0 and +1.1 mV in the CI run with `rshunt=1e12`. The merged lengths differ from the schematic by at most 0.71 %, inside the 1 % that LVS allows.
