# Layout: nwell spacing of the bias resistor

The mirror's bias resistor sits in nwell on VDD, so each of its stripes comes from the generator with its own nwell and n-tap guard (`n_guard 1`). The first layout placed them at the R_REF stripe spacing, 0.9 µm apart, and both DRC decks reported 19 errors of nwell.2a (1.27 µm between separate nwells).

Stripes with a well now take the 1.4 µm device gap that every PMOS gets. R_REF's stripes, which sit in the substrate, keep 0.9 µm, which still holds rpm and urpm 0.84 µm apart.
