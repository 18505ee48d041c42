# CLK period jitter from the simulator's tolerance

## What we saw

On the extraction at ff_hot, loop runs failed the lock test now and then although the
loop had settled: the mean of the last five CLK cycles differed from the five before by
up to 0.026 % (the lock bench through `signoff sim` on signoff/core.toml, 2.1 ms from
the supply ramp, 122.70 kHz). The CLK period varied by 154 ppm (σ) from cycle to cycle,
and VCTL wandered by ±15 µV, which the VCO's gain turns into about 100 ppm. At tt the
same run gave 34 ppm.

## Cause

ngspice's default reltol of 1e-3 lets each time point's voltages err by up to 0.1 %.
On V_H and SW, near 0.4 V, that is a few hundred µV per cycle, and the OTA integrates
it into VCTL as a random walk. The delay from CKV to CLK through the XSPICE sequencer
held within 8 ps, so the bridges are not the cause.

## Fix

benches/loop.sp sets reltol = 3e-4. The same ff_hot deck, run by hand for 1.2 ms,
gave the figures below (the default's row is the 2.1 ms bench run).

| reltol | CLK period σ (ppm) | CPU-s per simulated ms |
|---|---|---|
| 1e-3 | 154 | 356 |
| 3e-4 | 13 | 332 |
| 1e-4 | 18 | 411 |

At 3e-4 the five-cycle drift stays within ±0.002 % after lock. The runs shared the
machine with other jobs, so the costs compare only roughly; 3e-4 cost no more than the
default.
