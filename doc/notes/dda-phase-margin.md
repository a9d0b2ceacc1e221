# DDA phase margin after the noise changes

Making the load mirror larger for noise put about 1.2 pF on X, and the mirror's pole-zero doublet came down to a few tens of MHz. The unity-gain loop margin fell from 56 to 43 degrees at typical with the 10k nulling resistor and the 0.39 pF Miller capacitor.

We raised the nulling resistor to 39k, which puts a left-half-plane zero near the crossover, and the Miller capacitor to 0.49 pF. The margin is now 64 degrees at typical, 71 at slow and 56 at fast, with the crossover between 8.5 and 9.4 MHz.
