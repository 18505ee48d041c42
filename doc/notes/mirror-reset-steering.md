# Mirror: reset steering switch could not pass the replica voltage at ss_cold

## What we saw

In whole-loop runs at ss_cold the reset precharge left VCTL at 0.88 V, while the amp bench, which feeds the replica from a bench-side source, gave 1.02 V. The loop then started near the VCO's floor and took far longer than the bench allowed to slew up (44 kHz at code 38 in the iref bench, 10 % pull from I_REF).

## Cause

The IC leg was steered to REPLICA through one nfet_01v8 (w = 0.42, l = 0.5) with its gate at VDD. The replica node sits near 1 V, so at 1.62 V, −20 °C and with body effect the switch had almost no gate drive and passed only a small part of the 100 nA.

## Fix

A pfet_01v8 with its gate on RST_N now sits in parallel, so the switch is a transmission gate. The NMOS on the IC side stays alone, because IC never rises above 0.65 V.

The same runs showed that the replica tracks the VCO's control path but not the ring's current need, so the precharge is about 25 mV below the lock VCTL at tt and further off at the process corners. Benches that start from presets therefore set VCTL by `.ic` from the vco bench's curve and release reset 50 ns after the operating point. Only the lock and startup benches start from the precharge.
