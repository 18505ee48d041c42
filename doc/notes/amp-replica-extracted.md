# Precharge against the extracted lock

## What we saw

With the ring drawn, the extracted loop locks at a higher VCTL than the schematic,
because the ring nodes carry their wiring. The replica still set the schematic's
precharge, so every release started far slow: in the lock bench on the extraction the
first CLK cycle was 37 % slow (`signoff sim` of the lock bench on commit d8ca9e8) at tt, 66 % at ss_cold and 33 % at ff_hot, with lock VCTL
0.945, 1.113 and 0.780 V against precharges of 0.886, 1.017 and 0.734 V.

The lvt ring (doc/notes/layout-ring-load.md) lowered the extracted lock VCTL to 0.905,
1.084 and 0.770 V at tt, ss_cold and ff_hot (the same bench through `signoff sim` on
signoff/core.toml, before the resize below), still 19, 67 and 36 mV above the precharge.

## Fix

The replica devices are now w = 25 and 4 µm instead of 38 and 6 µm. That raises the
precharge to 0.925, 1.051 and 0.778 V (operating point in reset at tt, ss_cold and
ff_hot), which depends on the replica alone and not on the ring: 20 mV above the tt
lock, 33 mV below the ss_cold lock and 8 mV above the ff_hot lock.

## What is left

The gap at ss_cold cannot be closed with the other two corners, because every resize
of either replica device moves the precharge by about the same amount at each corner
(shrinking only the follower by 3.2 times gave +43, +39 and +49 mV; shrinking only the
diode by 3 times gave +59, +53 and +68 mV). The ring needs relatively more control
current at ss_cold, so release there starts slow, and the precharge does not follow
the trim code, so at ss_cold's high codes it starts slower still. Each start still
locks inside the loop benches' window (see the README's results).
