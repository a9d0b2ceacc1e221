# cdta1: breaking the loops for stab_mult and stab_input

The first stab_mult deck rebuilt the mcore wiring from cdta1 and divider so that it could cut the loop between x1a and D. signoff left the cells file empty, because it supplies a listed cell only when the deck instantiates that cell by name, and only mcore is listed.

Every loop we need runs inside a cell. So cdta1 has a 10 kOhm rppd sense resistor in series with three gates: z to the transconductor input (RT5), p1 to its amplifier input (RP3) and n1 to its amplifier input (RN5). Each is a gate load of a few tens of fF, so its pole lies far above 1 GHz. The decks reach the two ends by hierarchical node names (for example xm.xa.zg and xm.xa.z), place a voltage source and a current source across the resistor, and use Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2). This is exact for any impedance on either side, which matters at z, where both sides are capacitive. The resistor is shorted only in the current run, where it carries no signal. These node names must survive extraction, so the drawn core has to keep zg, sp and sn labelled.
