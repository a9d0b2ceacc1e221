# Comparator: oscillation through VREF after sampling

Once the auto-zero switch opened, PO oscillated between 1.8 and 2.3 V at about 800 kHz at typical, and VREF moved by 10 mV with it. VREF is the preamplifier's non-inverting input and a diode node of about 40 kOhm. The isolation stage then took VREF as its reference too, so its source and drain swings reached VREF through MJ2's gate capacitance and closed a positive loop around the preamplifier.

We gave the isolation stage its own reference (MRJ and MRJP, VRJ) and put 0.2 pF on VREF. The oscillation is gone at every corner, and with VRJ apart the hysteresis that made the measured compare-path delay negative is gone as well.
