# Tune: a digital node named like a port

The first calibration from reset at typical printed 20 mA flowing into DVDD for the whole calibration, from the rise of `enable` to `done`. In `tune_cells` the d_cosim output vector named its enable bit `en`, and ngspice folds case, so that node was also the subcircuit's port EN. The logic's enable line then sat at 2.3 V instead of DVDD, and the buffer's output devices carried the difference into DVDD. The shifted EN line was still right, so the calibration itself was not disturbed.

The bit is now the node `ena`, and a comment above the bridges says why. A run of the logic and the shifters alone shows EN on the logic side at 1.20 V and 5 nA from DVDD before and during a calibration.
