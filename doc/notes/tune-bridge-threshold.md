# Tune: two clock edges per cycle through the adc_bridge

The first d_cosim run finished in half the expected time (done 1,190 us after cal instead of about 2,380 us) and both offset codes ended at -32. The `adc_bridge` on the inputs had `in_low` at 0.3 DVDD and `in_high` at 0.7 DVDD, and it reports an unknown level while the input lies between them. Icarus counts 0 to X and X to 1 as two rising edges, so every clock edge advanced the sequencer twice, and `sample` and `strobe` pulses came out 1 ns wide.

The bridges now set `in_low` and `in_high` both to DVDD/2 (`tune_cells` in `netlist/rudbiq_iq.spice`), so each input crosses straight from 0 to 1. The run then takes 23 periods plus the synchroniser (2,376 us at 117.12 kHz) and ends at the codes that the behavioural comparators call for.
