# OTA offset under mismatch

## What we saw

Thirty fixed-seed mismatch draws of the amp bench at tt (`make mismatch`) gave an input offset σ of 4.98 mV at V_REF = 0.4 V, against the 2 mV share of the error budget. Referred to F that is 1.25 %, the largest mismatch term. The untrimmed total of 1.27 % still met the 2 % row, but a 3σ part then needed about 3.8 % of trim range at ss_cold or ff_hot, and each end of the ladder keeps about 1.7 %.

## Cause

The input pair (pfet_01v8_lvt, 2 µm by 8 µm), the fold sinks (three nfet units of 0.5 µm by 20 µm each) and the output mirror (pfet 1 µm by 4 µm, two in series) were sized for gm/ID and headroom, not for matching. The kit's mismatch varies only the threshold, and pfet_01v8_lvt has the largest term (10.89 mV·µm). A 1 mV step on each gate in turn gave the offset each device adds: 3.85 mV from the pair, 1.54 mV from the sinks, whose gm is 1.8 times the pair's, and 1.41 mV from the mirror, 4.38 mV in all.

## Tried

| Try | Pair | Sink unit | Mirror | σ, linear estimate (mV) | σ, 30 seeds (mV) |
|---|---|---|---|---|---|
| first sizes | 2 / 8 | 0.5 / 20 | 1 / 4, two in series | 4.38 | 4.98 |
| 1 | 4 / 16 | two 0.5 / 20 in series | unchanged | 2.57 | 2.83 (own script) |
| 2 | 4 / 16 | two 0.5 / 20 in series | 1 / 16, two in series | 2.27 | 2.50 (own script) |
| 3, taken | 5 / 20 | three 1 / 20 in series | 1 / 16, two in series | 1.78 | 1.92 |

Sizes are w / l in µm. The 30-seed figure of the taken sizes is `signoff sim mismatch/blocks.toml amp` at tt, the same seeds as `make mismatch`, and `make mismatch` on commit e067678 gave the same 1.92 mV. The other two tries ran a short mismatch script of our own over 30 draws, which read 0.1 to 0.2 mV above the linear estimate.

## Fix

The pair keeps W/L = 0.25, so Gm stays near 75 nS (75.0 / 80.3 / 69.1 nS at tt / ss_cold / ff_hot in the amp bench). The fold bias stack uses the sinks' series unit so the 1.5 ratio holds. The mirror had to grow too, since the old mirror with the largest pair the 20 µm model bin allows already came to about 2.07 mV.

The cost is on V_H and in the output mirror. The amp's input puts 108 fF on V_H at tt (17 fF before), 27 % of C_H, so the share factor falls from about 0.75 to 0.71. The pole of the mirror's gate node falls about five times, to roughly 15 kHz, still about five times the loop's crossover. The DC gain rose from 61.9 to 67.0 dB at tt, and the offset's TC share fell from 3.4 to 1.9 ppm/°C. The margin to the 2 mV share is small, and the fixed seeds read about 8 % above the linear estimate.
