# Tune: reference wave a phase off its decision instants

The first sequence drove `sel_i` with +a in phases 0 to 3, 0 in 4 and 5, -a in 6 to 9 and 0 in 10 and 11, and read OUT when `sample` fell at the start of phase 9 and when `strobe` rose at the start of phase 3. The fundamental of that wave is centred on the +a step, so it crosses zero rising at -30 degrees, not at the start of phase 0. Both instants were therefore 30 degrees late against the fundamental, and the detector flipped where the filter's phase is -120 degrees rather than -90. In a periodic steady state of a Q = 0.71 low pass driven by that wave, the decision changed sign at f0 = 0.676 f_ref, so the loop would have set f0 about 32 % low. The testbench's filter model found the same: 90 of 101 points of the f0 sweep ended on the wrong code.

The wave now starts half a step earlier: 0 in phase 0, +a in 1 to 4, 0 in 5 and 6, -a in 7 to 10 and 0 in 11. Its fundamental crosses zero rising at the start of phase 0, so phase 9 is 3T/4 and phase 3 is T/4 as intended, and every instant and period count stays as before. The same steady-state calculation then flips at f0 = 0.995 f_ref, the 0.5 % harmonic bias that the reference frequency already allows for, and the testbench finds the nearest code at every point of the sweep.
