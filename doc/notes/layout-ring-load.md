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

## Fix

The ring, its a1 buffer, the two b inverters, the level shifter and the CKV buffer are
now drawn as one group in layout/core.py. Their devices have no guard rings of their
own. The PMOS sit in one row inside two n-tap rings (VL for the ring and buffers, VDD
for the shifter) and the NMOS in a mirrored row inside one VSS tap ring, with the
starving devices in rows of their own above and below. Every net local to the group
runs on li1 between the rows, reached by short met1 stubs, and only pb, FLOOR, VL,
VSS, VDD and CKV leave it for the channel tracks. The gates of the group take a
minimum contact.

| Net | Before (fF) | After (fF) |
|---|---|---|
| a1 | 14.3 | 3.83 |
| a2 | 11.1 | 2.38 |
| a3 | 13.9 | 2.04 |
| b1, b2, b3 | 14.2, 13.0, 7.3 | 1.69, 3.45, 2.65 |
| o1, o2, CKV | 10.3, 20.7, 14.6 | 1.71, 3.30, 8.71 |

a1 stays above 3 fF because it carries the a1 buffer's four gates and the longest
track of the ring. The devices alone, extracted without wiring, put about 2.4 fF on
it. With the group the extracted CKV at VCTL = VDD − 0.3 V (`vco_top` through `signoff sim` on commit 913921f
against the first group drawing) rose from 376
to 522 kHz at ss_cold, 1045 to 1406 kHz at tt and 1703 to 2198 kHz at ff_hot, and the
extracted loop locks at every corner.

## Still short of 1.5 at ss_cold

The tries below ran `vco_top` through `signoff sim` on scratch copies of commits
913921f and ef83f79 with the change in spice/vco.spice, and the vco bench on the
schematic of the same copies.

The extracted top at ss_cold is 1.31 times the 400 kHz CKV of a 100 kHz lock, against
the 1.5 we ask (`vco_top.headroom` in signoff/pending).

| Try | ss_cold top (kHz) | Result |
|---|---|---|
| ring NMOS w = 1 µm instead of 0.42 µm (first group drawing) | 368 | no gain, so the NMOS width does not set the top |
| ring NMOS as nfet_01v8_lvt | 518 (first drawing) | CKV dead at tt and ff_hot at the top, because the a1 buffer's standard NMOS stack could not follow the faster ring |
| ring and a1-buffer NMOS as nfet_01v8_lvt | 708 (ratio 1.77) | the vco bench on the schematic gives a 0.15 % fall of F along the floor at tt (288.34 to 287.91 kHz from VCTL = 0 to 0.6 V, also with 60 µs of settling), one monotonicity fault, and the floor rises to 288 kHz |

| ring and a1-buffer NMOS as nfet_01v8_lvt, 50 fF MIM from FLOOR to VSS | 708 (ratio 1.77) | the floor is flat again at tt (285.93, 285.90, 285.93 kHz at VCTL = 0, 0.4, 0.6 V, no monotonicity fault); extracted tops 2333 kHz at tt, 4359 at ff_hot, 512 at sf (1.28) and 3774 at fs |

The fall along the floor comes from FLOOR itself. Its DC level does not move with
VCTL (0.4396 V from VCTL = 0 to 0.6 V at tt), but the ring kicks it through the starve
gates, and the control device's gate capacitance on it changes with VCTL. A bypass cap
on FLOOR removes the fall. On the schematic the lvt ring with that cap gives no
monotonicity fault at tt, ss_cold, ff_hot, sf, fs and ff at 85 °C and 1.62 V, with
floors of 286, 200, 147, 235, 179 and 148 kHz and 31 to 65 nA from VDD. The tt floor
is above the 240 kHz of the crossings' vco_floor row, a stretch row outside CI.

## Taken

The lvt ring and a1 buffer with the 5 × 5 µm MIM on FLOOR are now in spice/vco.spice,
and the loop rows run on it with the replica set again
(doc/notes/amp-replica-extracted.md). Drawn, its extracted top at VCTL = VDD − 0.3 V is
2334, 708 and 4360 kHz at tt, ss_cold and ff_hot (`vco_top` through `signoff sim` on
signoff/core.toml), 5.84, 1.77 and 10.9 times the 400 kHz a lock needs. At sf it is
still 512 kHz, 1.28 times, under the 1.5 we ask at the process crossings
(`vco_top.headroom` in signoff/pending). The trim search at sf on the extraction
still locks, at code 38 with VCTL at 0.93 V and 100.06 kHz (doc/crossings.md, On the
extraction).
