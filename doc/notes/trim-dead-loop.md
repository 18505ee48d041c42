# Trim search on a loop that does nothing

## What we saw

The first cut started every loop run with VCTL preset from the VCO's curve at the frequency the code should give. A copy with the OTA's output switch held open after release then read 99.72 kHz at code 38 at tt, inside the trimmed_frequency row, with no loop at all.

## Cause

A preset start puts the VCO at the answer, so a held VCTL looks like a lock.

## Fix

Every run now starts from the operating point in reset and releases RST_N, so VCTL starts at the precharge, about 16 % below lock at tt. The trim search also checks that F moves as 1/R_REF between the outer codes it tries (`code_response`, 1 for a working loop).

We ran the trim bench at tt on a scratch copy of the core with both devices of the OTA's output switch (xon, xop) held off (`signoff sim` with a configuration pointing at the edited core, build/me/dead.toml, not committed). Every run passed the lock test at the precharge frequency: 84.158 kHz at code 38 and 84.158 kHz at the predicted codes 56, 57 and 58. The bench stopped with `trim.code_response: failed: F moved -0.000 times as R_REF from code 38 to 58` and printed no trim figure.
