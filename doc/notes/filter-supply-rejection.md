# Supply rejection

With IN held at V(VCM) by an ideal buffer, (OUT - VCM)/VDD was -32 dB at 1 kHz and -14.7 dB at 10 kHz at tt (psrr testbench, schematic). Four paths made most of it, and we closed them in this order:

1. Ca returned to VSS while n2, p2 and the V-I stage follow VCM, so Ra fed sCa v(VCM) into n2 and z2 multiplied it by 31. One of Ca's three plates now returns to VDD and two to VSS, so Ca sees VDD/3.
2. VCM had 20 pF to VSS, so it was a filtered VDD/3 while p1 and D's Thevenin point follow the unfiltered replica. The VCM filter is now 5 pF to VDD and 10 pF to VSS, the same ratio as the divider, so VCM is VDD/3 at every frequency. These two took the rejection to 35 dB at tt.
3. z follows VDD/2 through the transconductor's reference divider, so C_z to VSS alone drew jw C_z VDD/2 from z (13 nA/V at 10 kHz, 100 times that at x1b). C_z is now two equal plates, one to each rail.
4. The 3 um z-source resistor has about 0.5 pF of body capacitance. With its body on VSS it put 15 nA/V into z at 10 kHz. Every rppd with one end on VDD now has its body in an N-well at VDD.

The half-tail replica's cascode was first tied to the transconductor's reference vzr, which follows VDD/2. That cost 4 mV/V at OUT at 10 kHz at slow, so its gate is now on the sink cascode line vbnc. The p2 loop's bandwidth also matters at 10 kHz: a larger Miller capacitor (24 instead of 18 um) cost 1.6 dB at slow.

What is left at low frequency is the p1 regulation amplifier's gain of about 150. p1 must follow VDD/3 while the amplifier's output sits on a PMOS mirror that follows VDD, so p1 is about 4 mV/V off VREF and x1a carries (V_p1 - V_th)/Ru. A pair of 15 um by 1.5 um (was 10 by 1) is the compromise with the filter loop's gain margin at fast, which falls 0.3 dB for every step up in the pair's length.

The worst rejection from 100 Hz to 20 kHz is now 41.8 dB at tt, 41.4 dB at slow and 42.0 dB at fast (psrr testbench, schematic, with 1 pF on the VCM pin).
