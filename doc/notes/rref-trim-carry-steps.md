# R_REF trim: on-resistance at the binary carries

## What we saw

The specification asks for a six-bit trim of ±25 % in steps of at most 0.8 %, which we
read as steps of the mid-code value (R(0) + R(63))/2. The rref bench on the ladder of
commit ff94b8a gave a largest step of 0.853, 0.846 and 0.865 % at tt, ss_cold and
ff_hot, and a half-span (R(0) − R(63))/(R(0) + R(63)) of 24.94, 24.95 and 24.93 %
(`signoff sim signoff/eldtick.toml rref --corner tt,ss_cold,ff_hot` on commit 66271fc).
Every step from code 4k+3 to 4k+4 was above 0.8 %, and the largest was the carry from
31 to 32. No row held either figure, so nothing had failed.

## Cause

A set bit shorted its section through an nfet_01v8 of w = 2 µm and l = 0.3 µm, which
left about 620 Ω in series at tt. A set bit was therefore worth its section less one
on-resistance, and a carry into bit k gained k − 1 on-resistances over the LSB, four
of them (0.06 % of R_M) from 31 to 32. The LSB was 0.794 % of R_M, so there was no room
for them, and the six on-resistances at code 63 kept the span short. A scratch copy
with the six switches ten times wider, as a check of the cause only, gave 0.798, 0.798
and 0.797 % and a half-span of 25.000, 25.001 and 24.993 %.

## Fix

Every section now ends in an always-on copy of its switch (gate at VDD, same size,
source on the same node), so a set bit swaps one on-resistance for an equal one and
takes out the section's resistors exactly. The rref block gained a VDD pin for those
gates. Every code now carries six on-resistances (3.7 kΩ at tt).

| Ladder | Largest step, tt / ss_cold / ff_hot (% of mid-code) | Half-span (%) |
|---|---|---|
| as drawn before | 0.853 / 0.846 / 0.865 | 24.94 / 24.95 / 24.93 |
| series copies, section lengths unchanged | 0.794 / 0.794 / 0.795 | 24.98 / 24.99 / 24.98 |
| series copies, sections set to 0.7952 % of R_M each LSB | 0.797 / 0.797 / 0.797 | 25.05 / 25.05 / 25.04 |

With the copies in place each LSB's share of every section came out within 0.13 % of
the others (a least-squares fit of R(code) to six bit weights at each corner, in a
scratch script). We then lengthened each section to 0.7952 % of R_M per LSB, with
17.5 % of the change in its xhigh part, and shortened the fixed part to keep R(38) at
tt at 3.926 MΩ. Lengths are now on the 0.01 µm grid that the extraction reports, so the
block file and the drawn ladder agree. The steps lie between 0.794 and 0.797 % at every
corner, and R = R_M·(1.2505 − 0.007952·code) with R_M = 4.140 MΩ.

Figures of the new ladder, from the rref and trimsw benches at tt, ss_cold and ff_hot
on the block file:

| Figure | Before | After |
|---|---|---|
| R at code 0 / 38 / 63, tt (MΩ) | 5.172 / 3.926 / 3.107 | 5.177 / 3.926 / 3.103 |
| box TC of R at code 38, tt / ss_cold / ff_hot (ppm/°C) | 38.9 / 58.0 / 61.4 | 39.9 / 57.1 / 62.3 |
| switches' share of the box TC at code 38, tt (ppm/°C) | −1.72 | −0.01 |

The off switches' leakage is unchanged, because the switches are. A scratch deck at
ff, 85 °C and code 0 ran each ladder beside a copy without its six switches; the
switches raised the current by 14.8 ppm on the old ladder and 14.9 ppm on the new one.

At the passives crossings the wider span helps a little. On the schematic
(`signoff sim crossings/eldtick.toml rref --schematic`) R(63) at ff_passives_high falls
from 3.6436 to 3.6389 MΩ and R(0) at ss_passives_low rises from 4.2886 to 4.2938 MΩ,
so the trim reaches 0.13 and 0.12 % further there. The recorded misses of
crossing_passives_trim come from an older tree and were not run again.

The copies sit beside their switches in the rref row, and the six new nets and VDD take
more tracks in the channel above it, so the core grew from 300.8 × 624.5 to
300.8 × 635.1 µm. DRC, LVS and extraction pass (`signoff run signoff/core.toml --only
drc,lvs,pex`). The extracted core locks at 100.04 kHz at tt and code 38, against 100.035
before (`signoff sim signoff/eldtick.toml lock --corner tt`, lock test passed), and the
`signoff run` in the `.ci/run` of commit 755d4d3 met every binding row on the new
extraction. Of the listed misses, power_budget reads 0.7835 µW (0.783 before) and the
VCO top at the three corners moved by under 0.1 %; vco_top at sf was not run again.
