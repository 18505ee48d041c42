# Flow bench under make -j: the flow's steps raced

## What we saw

In the `.ci/run` of commit 97907fe the `flow` bench stopped at the floorplan:
"No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc", with
"Waiting for unfinished jobs", so flow_slack and flow_violations had no figure. The same
bench through `signoff sim` alone had passed.

## Cause

`make check` runs `signoff run` under `make -j3`. GNU make 4.4 exports MAKEFLAGS with
the jobserver's fifo to every child, and the flow's own make, started by the bench,
joined that jobserver and ran its steps in parallel. The same `signoff sim` of `flow`
from a `make -j3` recipe failed the same way on a scratch copy of that commit.

## Fix

eldtick/flow.py starts the flow's make without MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES. From the same `make -j3` recipe the bench then gave 0.2345 ns and 0
violations.
