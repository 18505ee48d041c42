# Extracted power over the budget: wiring on the switched nets

## What we saw

On the extraction the power bench at tt gives 452.7 nA (0.815 µW) against 0.76 µW
(422 nA at 1.8 V) for the stretch row power_budget, in the `.ci/run` of commit e067678.
The schematic run of the same block files in the same bench adds up to 406.6 nA. The
sequencer and the CLK buffer sit outside the core and are split in the extracted run
too (22.5 and 9.8 nA), so the other 46 nA are in the drawn core.

## Cause

Four scratch runs of that bench's extracted deck (power at tt, `.ci/run` of commit
e067678), run with ngspice outside signoff, each with the extracted wiring capacitors
on one group of switched nets deleted, the mean supply current read by our own script
over the last five CLK cycles as the bench reads it:

| Wiring deleted | fF | Total (nA) | Core (nA) | Sequencer (nA) | F (kHz) |
|---|---|---|---|---|---|
| none (the bench's run) | 0 | 452.7 | 420.5 | 22.5 | 100.009 |
| VCO ring, its buffers, level shifter and CKV | 30.3 | 423.8 | 391.3 | 22.6 | 100.009 |
| csw driver nets | 82.7 | 433.0 | 401.8 | 21.4 | 100.801 |
| both, and PH_CHG, PH_SHR, PH_DIS | 126.2 | 400.9 | 372.4 | 18.6 | 100.788 |

Each run passed the lock test as the benches apply it (`Trace.lock_test` of
eldtick/benches.py on its data, with R_REF at code 38 from the tt rref bench): drift
0.0001 to 0.0009 % and V_REF 0.04 to 0.07 % from I_REF·R(code).

So the 46 nA are the wiring on the switched nets: about 29 nA on the VCO's 30 fF
(nodes at 400 kHz, about 1 nA per fF with the crowbar current of the slower edges),
about 20 nA on the csw drivers' 83 fF (100 kHz) and about 4 nA in the sequencer for the
PH lines. Without that wiring the run would sit at 400.9 nA, 0.72 µW. The csw drivers'
wiring couples into SW: deleting it moves F by 0.79 %.

## Tried

The figures below are from the power bench at tt through `signoff sim` on scratch copies
of the tree, and from the vco bench on the schematic at three corners, unless named
otherwise.

| Try | Result |
|---|---|
| csw drivers and switches drawn as one group (layout/core.py, `CSW_GROUP`), driver nets on li1, SW, VH and IC leaving downward; PH lines joined on li1 and leaving once; the VCO group mirrored so that the shifter and CKV buffer sit by the trunks; C_SW 24.54 µm for the lighter SW wiring | taken: driver nets 113 to 28 fF, PH lines 19.9 to 13.7 fF, CKV 8.7 to 2.9 fF; 435.3 nA, 0.783 µW at 100.04 kHz (code 38) |
| level shifter's pull-up limiters at l = 4, 2 and 16 µm instead of 8 | VCO at tt 38.8, 52.8 and 33.5 nA against 31.3 nA at l = 8; ff_hot 77.0, 157 and 64.8 against 65.5 nA; not taken |
| shifter pull-downs w = 1 µm at l = 0.15 or 0.25 µm instead of w = 2, l = 0.5 (a quarter of the gate on b2 and b3) | VCO at tt 28.0 and 28.6 nA, but CKV glitches: the counter sees 1.6 and 2.4 CKV edges per CLK cycle at ff_hot, and 3.7 at tt with l = 0.15; not taken |

## Where the rest goes

After the first try (with C_SW at 24.58 µm: 434.9 nA at 99.73 kHz), a scratch run of
the bench's extracted deck with the core's VDD split by a 0 V source per group of
devices, read as above, against the same split of the bench's schematic run (103.0 kHz).
Each gives the frequency and total of the bench's own run, which passed the lock test
(drift −0.0001 % and 0.0002 %):

| Branch | Schematic (nA) | Extracted (nA) |
|---|---|---|
| VL follower: ring, a1 buffer, b inverters | 12.1 | 19.4 |
| VCO control device | 1.8 | 7.2 |
| level shifter | 14.0 | 21.5 |
| CKV buffer | 5.5 | 10.2 |
| csw drivers | 8.0 | 13.5 |
| mirror, OTA | 332.1 | 332.1 |

The VCO takes 58 nA on the extraction against 33 nA on the schematic. The ring's 2 to
4 fF of wiring a node doubles the starve current that 400 kHz needs (VCTL 0.917 V
against 0.835 V), and the slower b and o edges lengthen the shifter's fight and the
buffer's crowbar. The schematic core, sequencer and CLK buffer alone take 404 nA, so
the budget row leaves 18 nA for all wiring, against 31 nA now.

## Fix

The first try is taken. power_budget stays missed on the extraction at 0.783 µW and
stays in signoff/pending with these three tries. What is left is the VCO's own
switched capacitance: a ring with less gate on a1 (its buffer's four l = 1 µm gates)
and a level shifter whose pull-downs load b2 and b3 less without glitching at ff_hot.
