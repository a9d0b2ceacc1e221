# Filter loop: gain margin at the fast corner

After the break point was corrected, stab_loop gave 8.7 dB of gain margin at fast, under the 10 dB row, with the loop crossing at 2.4 MHz. The multiplier loop's unity-gain frequency f_U was 413 kHz at fast (381 kHz at typical), above the planned 300 kHz, and the conductance that the multiplier shows above f_U scales with it, so the filter loop crossed higher than planned.

We enlarged C_z in cdta1 from a 14 um to a 16.5 um square MIM. f_U is now 291 kHz at typical and 315 kHz at fast (stab_mult), and stab_loop gives 12.8 dB at typical, 14.9 dB at slow and 10.9 dB at fast (schematic). The price is the multiplier's phase error at 20 kHz, which rose from 3.3 to 4.3 deg at slow against the 6 deg limit.
