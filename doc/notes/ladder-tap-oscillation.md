# Ladder: two channels on one tap oscillated at 7.4 MHz

The first whole-pair calibration ran through the f0 loop and then crawled once the offset loop began, at a few microseconds of simulated time a minute. In the offset loop both channels take their input from the ladder's middle tap. The tap is a 13 kOhm node, and with both inputs on it INA, N and the tap swung by 1.1 Vpp at 7.4 MHz, which the channel's output hardly showed (30 mVpp). The channel is designed for a buffered source. Above the band its input, Cf into N, shows a negative conductance, which a 1 kOhm source swamps and a 13 kOhm tap does not.

Each tap now has 10 pF of MIM to VSS, which keeps the tap low at MHz. In a transient of both channels switched onto the middle tap, the ring after the switch decays to under 0.2 mV within 30 us at tt, slow and fast, and 5 pF decays as well, so 10 pF leaves a factor of two. The tap's time constant is 0.13 us, against 8.5 us phases.
