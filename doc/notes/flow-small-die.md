# Sequencer flow: the power grid on a small die, and the kept CLK buffer

## What we saw

The first runs of the sequencer and its CLK buffer through the stock flow on sky130hd
(flow/config.mk) stopped in the power grid step with PDN-0185 on a 30 × 30 µm and on a
40 × 40 µm die. Once that passed, the hand-placed CLK buffer, marked dont_touch so that
the flow keeps it, came out of the grid step with no supply pins (ODB-0383).

## Cause

The platform's met4 and met5 straps need a core of about 28.8 µm or more on each side,
in whole rows of 2.72 µm, and a 30 µm die with its margins leaves less. Global
connection skips an instance marked dont_touch, so the buffer's VPWR and VGND were
never joined to the grid.

## Fix

The die is 45 × 45 µm with a 35 × 35 µm core (2025 µm² for 137.6 µm² of cells). The
mark is lifted before the grid step (flow/release.tcl), set again after it
(flow/keep.tcl), and lifted before the final report, so the buffer is connected to
VDD and VSS in the routed database.
