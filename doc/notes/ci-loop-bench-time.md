# Loop benches near their time limit in CI

## What we saw

The project's CI on an earlier submission of this circuit ended `SIGNOFF FAIL eldtick`
with `failed: spec` after 6011 s, where a `.ci/run` of the same circuit on a clean clone
here had ended `SIGNOFF OPEN` after 102 minutes with every row met (neither commit is in
the history kept). The part of CI's
output that we could read lists only the unbuilt rows, so which row failed is not known.

In the run here the load was heavy: `make check` ran the eldtick rows with signoff's
default jobs, each loop bench with up to three ngspice runs, beside `make blocks` with
eight jobs and the drawn core's lock. The core's lock took 1813 s of wall time for
667 CPU-s, 2.7 times. The loop benches cost 520 to 720 CPU-s per simulated ms there,
against 460 with two runs on the machine. Five loop benches (iref, line, ripple, step,
power) still had signoff's default limit of 30 minutes. The longest single run among
them, ripple at ff_hot, cost 876 CPU-s, which at the 2.7 times the core's lock saw is
39 minutes of wall time. This is a likely cause, not a seen one.

## Fix

- Every loop bench in signoff/eldtick.toml has `minutes = 60`.
- `make check` runs the eldtick rows with `-j 6` (`-j 4` before, which left cores idle
  at the end of the rows), the block benches with `-j 3`, the stall runs first, and the
  core's configuration with `-j 1`.
- The loop windows follow the settling measured in that CI run (every lock run's drift
  below 0.01 % from 0.52 ms after release from reset at the slowest, tc at ss_cold and
  −20 °C): a run from reset now ends 0.70 ms after release instead of 0.80, and the
  start-up run 1.4 ms after the ramp starts instead of 2.1 (locked by 1.10 ms at
  ss_cold). The lock bench keeps its 1.11 ms from the ramp.
- Timestep counts show where the cost lies. These are scratch ngspice runs, outside
  signoff, of the code-38 deck of the trim bench at tt from a `.ci/run` of the same
  circuit, cut to 60 µs from reset: in 30 µs of it 70 % of the timepoints lie within
  100 ns of a CKV edge, about 110 per edge, and the runs with KLU, trtol = 10, itl4 = 30,
  a minimum breakpoint or ten times slower XSPICE bridge edges took the same count to
  within 3 %. reltol = 1e-3 cut it by 16 %, but doc/notes/loop-reltol-jitter.md records
  the CLK jitter that setting gave. chgtol = 1e-13 cut it by 24 %; on the code-38 deck of
  the trim bench at ff_hot from a `.ci/run` of the same circuit (0.70 ms, scratch runs
  read by our own script for the last five-cycle window and cycle spread, with no V_REF
  check) it moved the locked CLK from 128.135 to 128.155 kHz and its cycle-to-cycle
  spread from 9 to 83 ppm, so it was not taken.

## Result

An earlier `.ci/run` of the same circuit on a clean clone (its commit is not in the
history), with nothing else on the machine, passed in 90.5 minutes against 102 before:
the rows took 69 minutes, then the fault 754 s, and `make blocks` ended last, since its
three stall runs (about 1300 CPU-s each) waited for its two job slots. The stall runs
now go first in `make blocks`, which has three job slots, and the lock bench's runaway
stop moved from 0.2 to 0.12 V from the precharge (doc/notes/fault-runaway-loop.md).

The `.ci/run` of commit e067678 on a clean clone, with an empty HOME, gdstk removed
first and nothing else on the machine, passed in 67.8 minutes (475 CPU-minutes): the
rows of `signoff run` took 3738 s and cost 21,200 CPU-s by their own `cpu_s`,
`make blocks` ended half a minute before them, and the faults check then ran alone for
307 s. The load average, read now and then during the run, was 9 to 19 until the faults check.

The `.ci/run` of commit 083b57e on a clean clone, set up the same way, gave the same
figures in 74.1 minutes (508 CPU-minutes): rows 4076 s, faults check 354 s. The same
benches cost about 7 % more CPU than in the run of e067678, so the 75 minutes hold
with a small margin only.
