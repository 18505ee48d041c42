# Precharge against the extracted lock

## What we saw

With the ring drawn, the extracted loop locks at a higher VCTL than the schematic,
because the ring nodes carry their wiring. The replica still set the schematic's
precharge, so every release started far slow: in the lock bench on the extraction the
first CLK cycle was 37 % slow (`signoff sim` of the lock bench on commit d8ca9e8) at tt, 66 % at ss_cold and 33 % at ff_hot, with lock VCTL
0.945, 1.113 and 0.780 V against precharges of 0.886, 1.017 and 0.734 V.

## Fix, not yet in the block file

Replica devices of w = 25 and 4 µm instead of 38 and 6 µm raise the precharge to
0.925, 1.051 and 0.778 V (operating point in reset at tt, ss_cold and ff_hot, on scratch copies of commit
d8ca9e8 with each size), 20, 62
and 2 mV below the extracted locks. That setting was run in a `make check` on the
extraction (commit 64dbcce) and released 7 to 24 % slow at code 38. The rows are still
judged on the schematic, which locks 20 to 40 mV lower, so the block file keeps w = 38
and 6 µm until the rows move to the extraction, and the resize goes in with them.

## What is left

The gap at ss_cold cannot be closed with the other two corners, because every resize
of either replica device moves the precharge by about the same amount at each corner
(shrinking only the follower by 3.2 times gave +43, +39 and +49 mV; shrinking only the
diode by 3 times gave +59, +53 and +68 mV). The ring needs relatively more control
current at ss_cold, so release there starts about 40 % slow. The start still locks
within the startup row (see the README's results).
