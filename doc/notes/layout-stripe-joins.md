# Layout: R_REF stripes joined in metal

R_REF's sections are straight stripes in chain order, each one flipped from its neighbour, so that one stripe's end meets the next one's at the same edge of the row. Two heads that carry a net and nothing else are joined by a short met2 link. A net with a trim switch on it also gets a stub to the switch row.

In the first layout LVS left s5 to s0 open at the switches. The join pass counted a net's pins within the resistor row only, so s5 (two stripe heads there, one switch below) was taken for a join and got no stub. The pass now counts the net's pins over the whole core.
