# Substrate ties along the replica row

With the vbt mirror (MN7, MP7, MB15 and MB13, all at L = 2 um) at the east end of the replica row, our own LU.b measurement found the last two devices, a half of MP7 and MB13, reaching 20.67 um from the nearest substrate tie. Their fingers sit 2.38 um apart, so ties fit only in the gaps between devices, and the 8 um tie step had skipped the last gaps.

The channels below and above the row now take a tie every 4 um where the stubs leave room, and the channel below also uses the replica row's gaps. The farthest N+ point of the core is now 17.7 um from a tie.
