# Model: trim coefficients never set at time zero

The first step record of the model took milliseconds to settle where the filter settles in about 20 us, and before the step OUT sat 50 uV under IN. The model worked out the trim-dependent conductance and lag of the inductor in an `always @(trim)` block. The testbench gives `trim` its value in the declaration, before that block waits for a change, so the block never ran: G_M2 and the lag stayed at zero and only G_N (0.66 uS) held N, a time constant of 1.2 nF / 0.66 uS = 1.8 ms. An `always_comb` block ran at time zero but Icarus warns that it cannot be synthesised with real variables.

The model now compares `trim` with the code it last applied on every step (`trim !== trim_applied`) and works the coefficients out again when they differ, with `trim_applied` starting unknown so that the first step always does it. The model's step response at tt then gave f0 = 10,023 Hz and Q = 0.7081 against 10,022 Hz and 0.7082 from the same parameters in closed form (`model_fit.response`), and the self-checking testbench `model/rudbiq_tb.sv` checks a tone at f0 at code 4 and at code 0.
