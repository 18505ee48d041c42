# Mirror: IREF pin headroom and tap compliance

## IREF pin at ss_cold

The first mirror used pfet_01v8 units at l = 20 µm. At that length the standard PMOS has a threshold near 1.0 V at tt and 1.1 V at ss_cold, so the main devices needed |V_GS| = 1.19 V at tt and about 1.33 V at ss_cold. With the 0.2 V cascode drop in the input leg, the pin would sit near 0.1 V at ss_cold, below the 0.15 V that the SoC's sink needs.

We moved the mirror to pfet_01v8_lvt (threshold 0.44 V at tt, 0.62 V at ss_cold). The pin now sits at 0.74 V at tt, 0.45 V at ss_cold and 1.05 V at ff_hot. The lvt device matches about half as well (A_VT of 10.9 mV·µm against 5.9), so each leg needs 1160 µm² of gate for σ(IC/IR) near 0.2%. That area also sets how long the gate line takes to charge from I_REF, 0.23 ms to 99% at ss_cold, which is why we did not make it larger.

## Tap compliance

Bias taps of a few nA at the mirror's current density would need 10 to 50 units each. We make them as current dividers instead: a narrow trunk from VDD feeds several leaves that share its drain. A first tree with wide leaves put every leaf in weak inversion, and at ss_cold TAIL lost 4% by 1.2 V and fell off fast above it, because a weak-inversion leaf needs about 0.1 V more Vsd than a single long device. TAIL and RAIL now hang on their own trunk with narrow leaves near the trunk's density, and TAIL stays within 1.8% from 0.9 to 1.3 V at ss_cold. FOLD, FLOOR and REPLICA keep wide leaves, because their nodes stay below 0.8 V.

| Tap | Node range (V) | Change over the range at ss_cold |
|---|---|---|
| TAIL | 0.9 to 1.3 | 1.77% |
| RAIL | 0.8 to 1.2 | 0.22% |
| FOLD, FLOOR | 0.3 to 0.6 | 0.57% |
| REPLICA | 0.3 to 0.8 | 0.78% |
