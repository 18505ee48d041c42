# Layout: via pads on short devices

## Source and drain pads

The first via1 pads were 0.32 µm squares. On the level shifter's l = 0.15 µm PMOS the source and drain strips are 0.44 µm apart, so the two pads came 0.12 µm close and broke m1.2 and m2.2. The pads are now 0.26 µm across the strip and 0.32 µm along it, the smallest that keeps 0.055 µm of enclosure on the short sides and 0.085 µm on the long ones.

## Gate pads

On the l = 0.3 µm trim switches the gate pad, centred on the gate strip, came within 0.12 µm of the source corner. The gate via now sits at the top of the strip's lower end, so the pad grows downwards, away from the channel.

## Via2 on one track

A source stub and a body stub of the same net (VDD on most PMOS) land on the same track 0.385 µm apart. Two via2 there are 0.185 µm apart against the 0.2 µm of via2.2. Stubs of one net that land within 0.8 µm of each other on a track now share one via2, joined by a met2 bar.

## Off-grid vias

Device origins came from generator outlines on a finer grid than 5 nm, and each via edge was snapped on its own, which made some via2 0.205 µm long (via2.1a_b). Origins and via centres are now snapped to the 5 nm grid first.
