# R_REF: false solution of the xhigh body

## What we saw

In the iref bench at tt with I_REF at 110 nA, the loop ran away: VCTL rose steadily to 1.09 V and CLK reached 335 kHz, while the same run at 90 and 100 nA locked. A probe showed V_REF at −0.55 V from the first time point on, so the OTA always saw V_H above V_REF.

Starts from the supply ramp meet it too. The startup bench's deck at ss_cold, run for 20 µs with V_REF saved, had V_REF at 0.84 V with VDD still at 0 V and 2.29 V once VDD was at 1.62 V. The OTA then saw V_REF far above V_H and ran VCTL to VSS, which looked like a stalled loop, and the startup row at ss_cold was listed with a wrong cause (V_H above the OTA's input range; the amp keeps its sign there).

## Cause

res_xhigh_po's body is a B source whose value depends on the voltage across it and on the substrate. Driven by a current (the mirror's IR), the operating point can find a second solution with the node far from I·R, at t = 0 of a ramp as well as in an operating point at full supply. Silicon can't hold it, since V_REF = IR·R_REF.

## Fix

Every whole-loop run pins V_REF at its start: `.ic` of 0 V in a ramp start, where every node is at 0 V, and I_REF·R(code) in a start from reset, with R(code) from the rref bench's run at the same corner. After release each run prints `vref_error_pct`, V_REF against the pin current times R(code), and a run beyond 1 % fails its bench. The rref bench itself holds TOP with a voltage source and reads the current.
