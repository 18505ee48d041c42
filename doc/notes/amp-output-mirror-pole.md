# Amp: slow output mirror turned the loop into a double integrator

## What we saw

Started from the 10 µs ramp at tt, the loop released with VCTL at the precharge (0.886 V) and V_H at 0 V. V_H rose past V_REF within a few cycles, but VCTL kept falling for 0.3 ms, down to 0.63 V, while V_H climbed to 0.88 V, outside the OTA's input range. The lock bench read 45.7 kHz with a drift of 3.6 % per five cycles. From an operating-point start with V_H already near V_REF the same netlist settled.

## Cause

The output mirror was two pfet_01v8 w=4 l=20 in series on each side, about 2.6 pF of gate on node d7, driven by the 2 nA cascode current. Its pole sat near 3 kHz, right at the loop's crossover (g ≈ 0.2 per 10 µs cycle). A large step of V_H swings d7 by 0.4 V, which at 2 nA takes about 200 µs, so the OTA's output kept its old sign long after V_H had crossed V_REF.

## Fix

The mirror is now w=1 l=4 units, two in series (0.13 pF on d7), which moves the pole to about 70 kHz. DC gain stays at 62 dB at tt (``amp`` bench). From V_H = 0 V the loop now settles to V_REF within 150 µs without the overshoot.
