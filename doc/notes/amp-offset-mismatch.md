# OTA offset under mismatch

## What we saw

Thirty fixed-seed mismatch draws of the amp bench at tt (`make mismatch`) give an input offset σ of 4.98 mV at V_REF = 0.4 V, against the 2 mV share of the error budget. Referred to F that is 1.25 %, the largest mismatch term. The untrimmed total of 1.27 % still meets the 2 % row, but a 3σ part then needs about 3.8 % of trim range at ss_cold or ff_hot, and each end of the ladder keeps about 1.7 %.

## Cause

The input pair (pfet_01v8_lvt, 2 µm by 8 µm) and the fold sinks (three nfet units of 0.5 µm by 20 µm each) were sized for gm/ID and headroom, not for matching. In subthreshold the offset is set by the threshold mismatch of both pairs, and the sinks' share is multiplied by their gm over the input pair's.

## Fix

Not made yet. About four times the gate area of the input pair and of the sinks halves σ. The change moves the amp's node capacitances, so it must be checked against the output mirror's pole and the precharge, and it goes with the ±3σ trim check (pending, trim_3sigma) that the model makes.
