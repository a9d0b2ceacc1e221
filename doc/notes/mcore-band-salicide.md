# Salicide blocks in the mirror-family band

The first drawing of the mirror-family band kept the 0.36 um gap of the other resistor rows, where the pSD and salicide blocks of neighbouring segments merge. The kit's deck then reported 320 Sal.d errors (salicide block closer than 0.2 um to unrelated GatPoly). The band's segments come in three lengths (47.43, 48.17 and 48.38 um, so that every resistor keeps its exact value) and are centred on their row, so the head poly of a shorter segment sits beside the merged block of its longer neighbour.

The band now spaces its segments 0.82 um apart. That leaves 0.42 um between salicide blocks (Sal.b) and 0.46 um between pSD shapes, and the deck passes. The band is about 39 um wider than it would be with merged blocks.
