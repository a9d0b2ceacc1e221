# DDA input range at the slow corner

In the first version the load mirror (NMOS W/L 20 with 0.2 V of source degeneration at 40 uA) held X and Y near 1.16 V at ss, 3.0 V, -40 C. With both pairs' inputs at VCM - 0.65 V (0.35 V) the input PMOS sources sit near 1.25 V, so the devices had under 0.1 V of source-drain voltage and left saturation. The common-mode sweep showed a 10 mV error at that end, against under 1 mV elsewhere, and the 0.2 V gap between X and Y gave a 4.5 mV systematic offset.

We made the loads W/L 40 (160u/4u) and cut their degeneration to 0.15 V. X now sits at 1.02 V at slow and 0.91 V at typical, the error over VCM +-0.65 V is under 1.2 mV at every corner, and the offset falls to about 1 mV because X and Y are within 0.09 V.
