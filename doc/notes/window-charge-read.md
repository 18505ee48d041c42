# window bench: C_SW' read before the charge switch settled

## What we saw

The window bench first gave C_SW' a box TC share of 9.0 ppm/°C at tt and 15.1 at ss_cold, against the budget's 5, although the kit's MIM capacitor has no temperature coefficient.

## Cause

The charge was read at the end of the IC ramp, when 0.5 to 2.3 mV still stood across the charge switch's on-resistance. That charge was left out, and it grows as the on-resistance rises with temperature. Ramps of 2 and 4 µs give the same settled charge, so leakage plays no part.

## Fix

The bench reads the charge again once the switch has settled (`cprime_settled_tc_ppm`): 1.5, 1.2 and 2.0 ppm/°C at tt, ss_cold and ff_hot. In the loop IC comes from a current source, so that charge reaches C_SW all the same.
