# Tune: cal request lost at reset release

The `cal` synchroniser first came out of reset high, so that a `cal` level held through reset would not count as a request. In the d_cosim bench `rst_n` rises at 20 us and `cal` at 40 us. At 117 kHz the reset synchroniser releases at 34 us, and the next clock edge comes at 43 us, after `cal` has risen, so the synchroniser never saw `cal` low and no calibration started.

The three flops of the `cal` synchroniser now reset low. A `cal` level that is high when reset releases is taken as a rising edge, so a calibration that `power_ok` cut short starts again by itself once DVDD is back. The testbench checks that case, and the bench calibrates as expected.
