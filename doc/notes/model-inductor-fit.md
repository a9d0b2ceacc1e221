# Model: the inductor above 100 kHz

The first fit of the inductor took Y_N = G_M2 / ((1 + s TAU_A)(1 + s TAU_P)) + s C_N from Y_N of the cdta2 testbench at 1 kHz and 10 kHz (G_M2, TAU_A, TAU_P) and 1 MHz (C_N). At tt it matched below 30 kHz, but at 300 kHz it gave Re{Y_N} = -0.6 uS against -2.2 uS on the transistors, and at 500 kHz the wrong sign of Im{Y_N}. The stopband of the filter is close to |Y_N| / |Y_IN-N| there, so the model's stopband would have been off by 5 dB at 300 kHz. cdta2 has more than one pole above the passband, and the transmission zero of the stopband sits where Im{Y_N} crosses zero, near 450 kHz at tt.

The model now gives the gyrator a pole pair, Y_N = G_M2 / ((1 + s TAU_A) P(s)) + G_N + s C_N with P(s) = 1 + s/(w Q) + s^2/w^2, and `model_fit.fit_inductor` fits F_POLE and Q_POLE on a grid and G_N and C_N by least squares over 20 kHz to 1.2 MHz, with G_M2 and TAU_A from the two low frequencies. At tt this gave F_POLE = 389 kHz, Q_POLE = 1.26, G_N = 0.66 uS and C_N = 0.21 pF, and |Y_N| within 1 dB of the transistors from 1 kHz to 1 MHz (4.5 dB at 2 MHz, outside the stopband rows). The rest of the load at N (x1b, the difference amplifier's input, Cf's top plate) adds under 0.03 pF, which a whole-filter AC at tt showed by comparing the current into N with the cdta2 testbench alone.
