# CDTA2: gain loss at X

A DC sweep of N over VCM +- 0.7 V at slow showed dV(X)/dV(N) of 0.96 at VCM and 0.91 at VCM - 0.65 V, where it should be close to 1 because Ra and R_deg are equal. The small-signal gm2 at VCM - 0.65 V was 8 % below its value at VCM.

The X sink MP10 had L = 4 um, and its output resistance, some 15 MOhm at 2 uA, was in parallel with Ra (600 kOhm at slow). Near the bottom of the swing its drain voltage falls to 0.35 V and the resistance drops further.

MP10 and its diode MP15 now have L = 12 um and three times the width, which keeps the saturation voltage. The slope is 0.985 at VCM and 0.963 at VCM - 0.65 V at slow, and gm2 at VCM - 0.65 V is 5.4 % below its value at VCM (1.4 % above at VCM + 0.65 V). The rest of the droop at the low end comes from z2, whose n2 unit then carries only 0.3 uA.
