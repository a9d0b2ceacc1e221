# Model: signs of the distortion terms

The first fit of A2 and A3 matched the levels of HD2 to HD5 in dB at five transient amplitudes. Levels do not tell the sign of A2 at all, and a test with A2 = +2e-3 and A3 = -5e-4 came back with A2 = -2e-3. The sign matters once A2 and A3 mix, as in the two-tone records.

The fit now takes the harmonics as phasors (`measure.phasor`), turns each so that the fundamental has zero phase, which leaves a static stage's harmonics with the signs of its terms, and picks the pair of signs whose turned HD2 and HD3 come nearest to the transistors'. The sizes still come from the levels in dB. The tests in `tests/test_model.py` fit all four sign pairs' cases of known A2 and A3.
