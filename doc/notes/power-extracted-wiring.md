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

## Fix

Not yet made. The drawn core would have to lose about 31 nA: shorter tracks on the
csw driver nets (enc, ens, enx and ens_b carry 12 to 21 fF each) and fewer fF on the
VCO's nodes, or less bias current in the mirror's taps. power_budget_extracted stays
in signoff/pending with no design attempt recorded yet.
