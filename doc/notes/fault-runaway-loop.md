# Planted OTA swap not caught by the lock row

## What we saw

With the lock test in every loop run, the planted fault that swaps the OTA's inputs was no longer caught. The lock bench stopped with "not locked, last 45.6386 kHz, drift −0.3160 %", signoff took the non-zero exit as a run that gave no value, and a crash is no catch.

## Cause

With positive feedback VCTL slews toward VSS at about 0.4 V/ms. The lock bench read its figure about 0.7 ms after release, while VCTL was still at 0.60 V and the VCO was still sliding onto its floor.

## Fix

The lock bench now reads the frequency at the end of the 2 ms that the startup row allows a part, from the same supply ramp and reset. A working loop gives 99.973 kHz at tt, as before. With the inputs swapped (scratch copy of the core with the fault's patch) VCTL has reached 0.14 V by then, the VCO sits on its floor, the run passes the lock test at 45.651 kHz, and lock_typical fails.

## Without the wire loads

Once the wire loads left the block files, the loop at tt starts 1.3 % fast from the ramp instead of slow, and the swapped OTA no longer drives VCTL down to the floor. In the `.ci/run` of commit f02c3af the faulted lock run had not finished after the bench's 30 minutes. The lock bench now ends a run whose VCTL passes VDD − 0.3 V, but a scratch run of the fault on that bench (`signoff sim` of the lock bench at tt on a patched copy, with a `.ci/run` beside it) still ran past 30 minutes. The faulted waveform has not been traced, so the fault is an open item (`eldtick:faults`) until it is.
