# C_SW against the drawn wiring

## What we saw

With the rows judged on the extraction, the trim search at ss_cold ran out of ladder:
code 63 gave 98.19 kHz, 1.81 % low (`make check` with the layout key set, commit
64dbcce). The untrimmed lock at tt was 96.43 kHz against 101.27 kHz on the schematic.

## Cause

SW carries 34.5 fF of wiring and IC 9.2 fF, and both charge with C_SW in the window.
Together they add 3.5 % to the 1.245 pF plate, so F falls by as much, and the ladder,
centred for the plate alone, has no room left at its high end at ss_cold.

## Fix

C_SW is drawn at 24.34 µm instead of 24.8 µm, 3.7 % less plate, so that plate and
wiring together give 100 kHz near code 38 at tt. On the extraction the trim search now
lands at code 61 at ss_cold (0.247 %), code 38 at tt (0.007 %) and code 4 at ff_hot
(0.023 %), in the `.ci/run` of commit e067678 on a clean clone.

The block benches on the schematic (csw, rref's spare range) see the plate without its
wiring and read 3.7 % less C_SW than the loop does.

## With the csw group

Drawn as one group (doc/notes/power-extracted-wiring.md), the switches sit beside their
drivers, and SW carries 20.0 fF and IC 17.0 fF (`signoff extract`). With the plate at
24.34 µm the extracted lock at tt and code 38 rose to 101.9 kHz in the power bench,
1.9 %, more than the 0.5 % that the wiring alone explains; the driver nets no longer
run beside SW, and their coupling into it was part of the old figure (0.79 % in the
deleted-wiring run of that note). C_SW is now 24.54 µm, and the lock bench at tt gives
100.03 kHz at code 38 (`signoff sim` on a scratch copy of the tree before commit).
