# Trim at the passives-against-transistors crossings

## What we saw

On the extraction the trim search ends at code 63 with 96.50 kHz (−3.50 %) at
ff_passives_high (ff devices, res and cap high) and at code 0 with 102.92 kHz
(+2.92 %) at ss_passives_low (ss devices, res and cap low), both outside the 1 % of
trimmed_frequency (`signoff sim crossings/eldtick.toml trim` on commit 19e621e).

## Cause

The specification fixes the trim at six bits over ±25 %, so the ladder spans
1.25/0.75 = 1.667:1. With res_high_po at w = 0.35 µm the three corners need about
1.61:1, and the two crossings about 1.80:1, because the slow poly CD that widens
res_high_po at ss helps the ss_cold corner but not a crossing of fast devices with
high passives (architecture, Trim).

## Tries

Each try changes the ladder of spice/rref.spice on a scratch copy of commit dbf2e9d
and runs the `rref` bench on the block file at the three corners and at both
crossings (`signoff sim crossings/eldtick.toml rref --schematic`). The loop
frequency at a code is then the extracted lock above scaled by R(code) of the drawn
ladder over R(code) of the try, each taken relative to R at code 38 at tt, so that
R_M is set again for code 38 at tt; the loop follows 1/R_REF within 1 % across
codes (`code_response` 0.990 to 0.993 in the extracted searches).

| Try | ff_passives_high, code 63 | ss_passives_low, code 0 | ss_cold at code 63 / ff_hot at code 0 | Box TC of R, tt / ss_cold / ff_hot (ppm/°C) |
|---|---|---|---|---|
| as drawn | −3.50 % | +2.92 % | +2.36 % / −2.51 % | 38.9 / 58.0 / 61.4 |
| R_M set for equal misses | −3.22 % | +3.22 % | | as drawn |
| res_high_po at w = 0.69 µm | −2.07 % | +1.50 % | +1.20 % / −1.22 % | 61.2 / 42.0 / 78.3 |
| res_high_po at w = 1.41 µm | −1.39 % | +0.83 % | +0.63 % / −0.61 % | 70.4 / 53.6 / 86.8 |

The third column is the reach beyond 100 kHz at the end of the ladder at the two
process corners, the room left for a mismatch part; a 3σ part needs about 1.1 %
(doc/model-checks.md, σ = 0.376 %). The R_M row is arithmetic on the extracted
figures: both crossings scale by the same 1/R_M.

## Result

No try brings both crossings within 1 %. Wider res_high_po moves range from the
process corners to the crossings: at 1.41 µm ff_passives_high still misses by 0.39 %,
the process corners keep only 0.6 % of reach, below a 3σ part, and the xhigh to high
ratio no longer cancels the TC (70 ppm/°C of R alone at tt, against 39). Within the
specification's ±25 % range the two crossings stay outside 1 %; the drawn ladder is
kept, and crossing_passives_trim stays open with these figures.
