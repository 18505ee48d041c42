# Loop runs past CI's two hours

## What we saw

The project's CI stopped the submission of commit 612d9e5 at its limit of 7200 s: the
rows of `signoff run signoff/eldtick.toml` passed (18 of 18) after 7004 s, and the
models configuration's make target was then terminated. The `.ci/run` of commit 1af0c8b
here, on a clean clone, had passed in 118 minutes and 798 CPU-minutes, against 68 minutes
and 469 CPU-minutes for commit 988b7df. In that run the loop benches cost 710 to 1330
CPU-seconds per simulated ms (`cpu_s_per_ms`), and the rows alone 613 CPU-minutes: tc
137, trim 102, iref 94, line 64, ripple 47, startup 40, step 37.

## Cause

Every run from reset simulated a fixed 0.70 ms: 0.5 ms of settling, enough for the
slowest run seen (tc at ss_cold and −20 °C), and then twelve cycles at 60 kHz for the
lock test. Read again from that run's waveforms, the 43 such runs of the tc, trim, iref,
line, model and power benches passed the lock test at each of five CLK edges in a row
between 0.25 and 0.53 ms; the window's rest changed their locked frequency by at most
0.0031 %. The ripple and step runs settled for the same 0.70 ms before their square or
code step.

The machine's load adds to it. Scratch runs of the first 60 µs of the trim bench's
code-38 deck at tt cost 31 CPU-s alone, 30 to 40 with eight side by side and 41 to 46
with 24, the number of ngspice runs that `make check` can start at once.

## Fix

A run from reset now ends once it has settled: ngspice runs in its pipe mode
(`Run.simulate_settled`), halts every 25 µs from 0.2 ms after release, and the bench
reads CLK and CKV so far. The run ends at the first halt where the lock test holds at
each of the last five CLK edges, or at the old 0.70 ms. The lock test itself is
unchanged and still decides each figure, at the run's end. The ripple and step benches
start their square or code step at that halt instead of at 0.70 ms, by `alter` on the
square's pulse and on a new `vstep` source that switches the TRIM pins' code, and the
stall and start-up runs end settled as well. The lock bench, with its runaway stop, runs
its fixed window as before.

The `.ci/run` of commit db7f118 on a clean clone, with an empty HOME and gdstk
uninstalled beforehand, ended with exit 0 and SIGNOFF PASS for both configurations in
84 minutes and 575 CPU-minutes (118 and 798 for commit 1af0c8b). The rows of
`signoff run signoff/eldtick.toml` took 4375 s (6382), and the planted faults 640 s.
Against the run of 1af0c8b, the frequencies that each row compares moved by at most
0.005 % (step_overshoot at tt, for one, went from 0.722 to 0.743 % of the step), but
for supply_square, whose square now starts at another time: 0.0126, 0.0915 and 0.0161 %
at tt, ss_cold and ff_hot against 0.0154, 0.0571 and 0.0385 %. That figure's
dependence on the square's start has not been traced.

## Runs that benches share

The code-38 lock from reset at the corner's own temperature is the same deck in iref,
trim, tc and model, and tc's lock at 27 °C at the predicted code is trim's at the same
code. A settled run now keeps its data in build/runs under a digest of its deck, the
text of the files it includes but for comments, its stop and checks, and the bench
code; a bench whose deck has the same digest takes that data instead of running it
again (`Run.simulate_settled`, flock on the digest, so the second bench waits for the
first). A run that changes anything, a planted fault's netlist among them, has another
digest. The benches print `runs_reused`, and `cpu_s_per_ms` counts their own runs only.
Runs with a square or code step after settling are never shared.

The `.ci/run` of commit 32a904f, set up the same way, ended with exit 0 and SIGNOFF PASS
for both configurations in 83 minutes and 559 CPU-minutes, with every row's figure equal
to that of db7f118; the rows took 4248 s and the faults 702 s. At tt the iref, tc and
model benches took the code-38 lock from another bench's run; trim at ss_cold and ff_hot
runs at 27 °C and 1.8 V and tc at the corner's supply, so there they share nothing.
