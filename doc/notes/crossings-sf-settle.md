# Trim search at sf not settled within the rows' window

## What we saw

The trim search at the sf crossing on the extraction (`signoff sim
crossings/eldtick.toml trim --corner sf` on commit e067678) gave no figure: "code38: not
locked, last 100.0305 kHz, drift 0.0154 %". The lock test asks 0.01 %.

## Cause

The precharge follows the process corner but not the skew, so at sf the first CLK cycle
after release at code 38 was 22.7 % slow. From its code38.data the frequency climbed as
a single slow exponential, with VCTL going from 0.865 to 0.932 V, 99.94 kHz at 0.52 ms and
100.035 kHz at the end of the 0.70 ms run. The loop was not at the VCO's top: VCTL
locks at 0.93 V, where the ring has room to spare.

## Fix

The crossings configuration runs the trim bench with `--settle-us 900`, a 0.9 ms settle
in place of the rows' 0.5 ms; the rows keep theirs. With it the sf search locked at
code 38, 100.06 kHz (+0.056 %, drift 0.0001 %) on commit 19e621e, and fs, ff_hot_1v62
and both passives crossings locked too (doc/crossings.md, On the extraction).
