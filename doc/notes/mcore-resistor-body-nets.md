# Resistor bodies in the extracted core

The first run of the cmul testbench on the extracted core took 8 min 20 s at slow, where the schematic takes seconds. The operating point alone took 7 min 22 s of dynamic gmin stepping (`ngspice -b` on the deck that `signoff sim` wrote, op only).

Magic extracts the body of every rppd segment as a net of its own that joins no device and carries the body's capacitance to the substrate, the N-well and its neighbours. The core has 450 such nets (with a few loose Metal1 pieces over the divider's wide units), holding 3.0 of the 6.7 pF of extracted capacitance, and the extraction ties each of them to ground through 1e15 ohm. With that little conductance on 450 nodes the Newton steps converge very slowly. Deleting those nets from the netlist brought the operating point down to 8 s and left the cmul figures where they were (0.745 % and 4.388 deg against 0.743 % and 4.378 deg), because the rppd model already carries the body capacitance to its bulk terminal.

We keep the extraction as it is and give every node a resistance to ground instead, with `rshunt` in the `[spice]` options of `signoff/rudbiq.toml` and `signoff/mcore.toml`. At 10 TOhm (`rshunt=1e13`) the operating point took 8.5 s (1e14 still took 414 s) and cmul at slow read 0.743 % and 4.378 deg. The first crossing run with it then stopped one start-up transient with "timestep too small" on the IREF node (fast MOS with slow passives, IREF 12 uA), and the same deck passes with 1 TOhm, so the options now hold `rshunt=1e12`. With it the five crossings' start-up runs all settle, and cmul at slow reads 0.740 % and 4.378 deg. We compared only these figures with and without the option; 1 TOhm is far above the impedance of any node of the filter, z included, and every other figure comes from runs that have it.
