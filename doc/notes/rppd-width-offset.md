# Resistors of different widths in one ratio

When the p1 sink's resistor went from 0.5 um to 3 um wide while the n1 sink's stayed at 0.5 um, the nominal offset at tt moved from -5 to -27 mV (startup testbench, schematic). The n1 current came out 1 % off its share of the reference.

The sizing formula R = 70e-6/w + 260 l/(w + 6 nm) reads 1.2 % high at 0.5 um and 0.2 % high at 3 um. A DC run of single resistors at typical, wcs and bcs fits R = 70e-6/w + 260 l/(w + 12 nm) at every width, and the ratio of a 0.5 um and a 3 um resistor stays within 0.01 % over the three corners, because the corners only move the sheet resistance.

Every resistor that is ratioed with a resistor of another width now gets the length that gives, with the 12 nm offset, the value that the old formula gave the 0.5 um member. This covers the 3 um resistors of the p1 family in cdta1, the 2 um degeneration in cdta2 and the 2 um Thevenin and replica units of the divider (`cells/divider.py`). The nominal offset went back to -3 mV at tt.
