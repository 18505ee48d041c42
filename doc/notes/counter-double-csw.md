# counter bench: csw defined twice

## What we saw

The first `make blocks` run failed at every corner with "counter: subcircuit csw defined twice".

## Cause

The counter deck included spice/csw.spice for the drivers that load the phases, while the command bench also includes the core netlist of the run, which already defines csw and its driver gates.

## Fix

The deck takes the drivers from the run's core netlist and no longer includes the block file. `make blocks` failed on it, as a bench whose run fails must. It then gave 0 miscounts at tt, ss_cold and ff_hot.

## Once the core is drawn

The run's netlist is then the flat extracted core, which holds no csw_inv or csw_nor2.
The deck includes spice/csw.spice again, and the counter bench leaves the run's
netlist out of this deck, so the drivers are defined once.
