# stab_input: operating point at slow

The stab_input testbench holds the multiplier fixture and the inductor fixture in one deck. At slow its operating point failed: gmin stepping, source stepping and the transient operating point all gave up, and ngspice then spent many minutes in the AC sweeps on a wrong solution. Each fixture alone converged at once, with z near 1.5 V.

The deck now gives a starting guess (.nodeset) for z, p1 and D, and the operating point converges at every corner. The guess only helps Newton's iteration and does not hold any node. Note that z has a latched state (see cdta1-z-latch.md), so a failed operating point in a testbench that includes mcore should be read as a warning about that state as well.
