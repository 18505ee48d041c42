# Model parameters from the core: two false starts

The model benches (`eldtick/model.py`) measure the loop's block parameters on the
netlist that signoff gives the run, which is the flat extracted core. The core's
phases come from sources and VCTL is held by a source added inside the core, so the
charge, share and hold run open loop at set periods (benches/forced.sp).

## The OTA's transconductance read from the transient

### What we saw

The first cut took G_m and the offset from the mean current into the VCTL source over
one cycle, at two periods 3 % apart. At tt this gave G_m = −87 nS, the wrong sign,
and an offset of −11 mV (`signoff sim signoff/eldtick.toml loop --corner tt`, scratch
tree). The amp bench gives +75 nS and 0.009 mV.

### Cause

Two DC operating points of the same netlist, with V_H held at 0.39, 0.40 and 0.41 V,
gave −0.77, 0.00 and +0.75 nA, that is +76 nS and no offset. In the transient the
cycle-mean current still moved by 0.4 nA from cycle to cycle after 80 µs, because V_H
started 170 mV low and the OTA's internal nodes settle far more slowly than the share.

### Fix

G_m and the offset come from two DC operating points at V_REF ± 5 mV in one run
(`Forced.ota`). The transient starts with V_H at V_REF.

## A VCTL step inside the charge runs

### What we saw

To get a second VCO point from the same run, VCTL was stepped by −50 mV at the start
of the shorter cycles. In one of three mismatch draws at tt the held V_H then fell by
60 µV a cycle instead of settling, and the extrapolated peak offset came out at
−21.6 mV against −0.9 mV for the others (`signoff sim ... spread --samples 3`, scratch
tree).

### Cause

The step changes the VCO's current, which the mirror feeds, and the mirror's bias
(with its 20 × 20 µm gate capacitor) recovers over many cycles. IC drifts with it.

### Fix

VCTL stays at the precharge through both periods. The second VCO point comes from one
more cycle after the last held V_H has been read, with VCTL 50 mV higher.
