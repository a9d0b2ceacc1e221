# DDA output noise

The first working version gave 37 uVrms from 100 Hz to 20 kHz in the follower wiring at typical. Most of it was flicker noise of the NMOS load mirror (22 uV per device) and the thermal noise of its degeneration resistors (11 uV each). Any current noise at X or Y is referred to the input through the feedback pair's transconductance, which the degeneration makes small (about 21 uS), so the loads matter as much as the input pairs.

We raised the load area to 160u/4u, made the tails and the PMOS reference 8 um long, and lowered the pair resistors from 50k to 43k, which still keeps each pair conducting on both sides beyond 0.7 V. The follower now shows 19 to 20 uVrms at every corner, still above the 15 uV target. The rest comes from the load mirror and its resistors. Their degeneration cannot grow because X must stay near 1 V at slow (see dda-input-range.md), so a further cut needs more pair current or a lower-noise load topology.
