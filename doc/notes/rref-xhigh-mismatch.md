# R_REF mismatch: the res_xhigh_po sections at 0.35 µm

## What we saw

`make mismatch` on commit e067678 gave R_REF a σ/mean of 0.170 % at code 38 over the
30 fixed seeds at tt, against the 0.1 % share of the error budget.

## Cause

The kit varies each resistor body by a Pelgrom term over √(w·l): 4.64 %·µm for
res_xhigh_po and 2.06 %·µm for res_high_po. The xhigh part is 17.5 % of R_REF by value
but, at 2 kΩ/□ and w = 0.35 µm, only about 123 µm of stripe in all (43 µm²). Summing
the kit's terms over the sections in use at code 38 gives 0.125 % from the xhigh
sections and 0.052 % from the high_po stripes, so the xhigh body was most of the spread.

## Tries

Each on a scratch copy of commit 97907fe, with every xhigh length set for the same
typical resistance: `signoff sim mismatch/blocks.toml rref_code38 --samples 30` at tt,
and the `rref` bench at the three corners on the block file.

| Try | R_REF σ/mean at code 38 (%) | Box TC of R, tt / ss_cold / ff_hot (ppm/°C) |
|---|---|---|
| as drawn, every section at w = 0.35 µm | 0.170 | 38.86 / 58.12 / 61.27 |
| xhigh at w = 0.69 µm | 0.097 | 38.86 / 58.19 / 61.19 |
| xhigh and high_po at w = 0.69 µm | 0.075 | not run |
| xhigh at w = 1.41 µm | 0.069 | 38.76 / 58.25 / 61.19 |

R at codes 0, 38 and 63 and the spare range at each corner stayed within 0.01 % of the
drawn ladder in every try, so the trim codes do not move. The xhigh card has no width
term in its corners, unlike res_high_po, whose corner spread the ladder relies on.

## Fix

The xhigh sections at w = 1.41 µm (spice/rref.spice). The fixed section (367 µm) is
drawn as five stripes and the 32-LSB section (124 µm) as two, each no taller than the
row's res_high_po stripes, with the extra heads taken off their lengths; the layout
generator takes the kit's device of that width. The core stays 300.8 × 624.5 µm, and
DRC, LVS and extraction pass (`signoff run signoff/core.toml --only drc,lvs,pex` on the
scratch copy). `make mismatch`'s rref_code38 bench on the drawn ladder gives 0.052 %;
the difference from the single-stripe try is within the spread of a 30-seed σ, whose
own σ is about 13 %.

On the same scratch copy the extracted core locks at 100.035 kHz at tt and code 38
(`signoff sim signoff/eldtick.toml lock --corner tt`), and the xhigh TC restore alters
the twelve extracted sky130_fd_pr__res_xhigh_po_1p41 bodies. It had matched only the
_0p35 cell, which would have stopped every extracted bench; it now matches each of
the kit's widths (eldtick/netlist.py).
