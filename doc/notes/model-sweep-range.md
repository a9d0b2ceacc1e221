# Model: the THD sweep missed a shifted output

The first CI run with the z2 fault (`tests/faults/z2_fingers.patch`) did not count the fault as caught. At slow the model bench stopped with "THD does not cross -40.0 dB between 0.334 and 0.836 V", so it printed no Q and `model_q` had no value. With 21 z2 fingers against 93 in the class-A source, N and OUT sit 466 mV below IN at slow (OUT at 0.53 V with VCM at 1.0 V), so both the transistors and the model pass 1 % THD at much smaller amplitudes than on a good part. The transistor transients still bracketed the point (-42 dB at 0.27 V peak, -14 dB at 0.63 V), but the model's own sweep began at 0.3 times the headroom and was above 1 % at every step.

The model's sweep now starts at 0.05 times the headroom, nine steps up to 0.8 and twenty fine steps from 0.82 to 1.2. A rerun of the model bench at slow with the fault applied printed Q = 0.583, which `model_q` fails, and the good part's figures did not move.

The headroom itself was reckoned from VCM, while the rail that clips is reached from OUT's own DC level, so an offset put every drive of the transistor transients and of the model's sweep in the wrong place. Both are now shares of OUT's DC level (from the filter's operating point) over V_LOW. On a good part the offset is a few millivolts, and in the CI run of deaef6e the THD-amplitude figure moved from 1.26 to 0.93 % at tt, 1.37 to 1.15 % at slow and 0.70 to 0.72 % at fast, and the SFDR at slow from 73.4 to 73.8 dB. The f0 and Q figures did not change in their printed digits.
