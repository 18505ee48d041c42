# Layout: wiring load on the VCO ring

## What we saw

The extracted core locks at tt, but at ss_cold (−20 °C, 1.62 V) it never locks. In the lock bench on the extraction (`signoff sim` of the lock bench on the output of `signoff extract signoff/core.toml`, C_SW at 24.38 µm) VCTL climbed from 0.96 V at the first CLK edge to 1.50 V at 2 ms while CLK rose to 63.5 kHz and flattened there, with V_H still 0.11 V above V_REF. The schematic locks near 80 kHz at that corner. At tt the same run locked at 99.63 kHz with VCTL at 1.062 V against the 0.886 V precharge, so it started 75 % slow, against 5 % fast on the schematic.

## Cause

The ring runs at a few nA from its starve devices, so its frequency goes as the inverse of its node capacitance. The extraction puts 11 to 14 fF of wiring on each ring node (a1 14.3 fF, a2 11.1 fF, a3 13.9 fF), several times the 1 fF wire loads the schematic carried, so at ss_cold the VCO tops out near 254 kHz, under the 320 kHz that four VCO periods a CLK cycle need.

## Tried

| Change | Result |
|---|---|
| Gaps of tap spacing between devices without a well of their own, 1.4 µm track pitch in the VCO rows, the a1 buffer beside the ring | a1 from 20.6 to 14.3 fF, a2 and a3 unchanged within 1.6 fF; still no lock at ss_cold |
| Starve ratio 3/4 instead of 3/8 (xs and xm twice as wide) | the VCO bench on the schematic gives a monotonicity fault at ff_hot and ten times the VCO current; reverted |
| Control device xc three times wider | the VCO bench gives a monotonicity fault at ff_hot; the extracted tt lock VCTL falls to 1.006 V, but ss_cold still stops at 64.2 kHz; reverted |

## State

The block files are as before these tries, and the rows stay judged on the schematic until the ring is drawn with local wiring (each node on short met1 and met2 between its two drains and the next stage's gates, no channel track) or made faster. The drawn core meets its own row, core_lock_typical at tt.
