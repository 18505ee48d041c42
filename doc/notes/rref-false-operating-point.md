# R_REF: false operating point of the xhigh body

## What we saw

In the iref bench at tt with I_REF at 110 nA, the loop ran away: VCTL rose steadily to 1.09 V and CLK reached 335 kHz, while the same run at 90 and 100 nA locked. A probe showed V_REF at −0.55 V from the first time point on, so the OTA always saw V_H above V_REF.

## Cause

res_xhigh_po's body is a B source whose value depends on the voltage across it and on the substrate. Driven by a current (the mirror's IR), the operating point found a second solution with the node below VSS. The kit notes warn of false operating points of this body. Runs that start from the supply ramp do not meet it, because their operating point is at 0 V.

## Fix

Benches that start from an operating point set V_REF by `.ic` to I_REF·R(code), with R(code) from the rref bench's run at the same corner, as they already did for V_H. The rref bench itself holds TOP with a voltage source and reads the current, for the same reason.
