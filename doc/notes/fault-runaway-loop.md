# Planted OTA swap not caught by the lock row

## What we saw

With the lock test in every loop run, the planted fault that swaps the OTA's inputs was no longer caught. The lock bench stopped with "not locked, last 45.6386 kHz, drift −0.3160 %", signoff took the non-zero exit as a run that gave no value, and a crash is no catch.

## Cause

With positive feedback VCTL slews toward VSS at about 0.4 V/ms. The lock bench read its figure about 0.7 ms after release, while VCTL was still at 0.60 V and the VCO was still sliding onto its floor.

## Fix

The lock bench now reads the frequency at the end of the 2 ms that the startup row allows a part, from the same supply ramp and reset. A working loop gives 99.973 kHz at tt, as before. With the inputs swapped (scratch copy of the core with the fault's patch) VCTL has reached 0.14 V by then, the VCO sits on its floor, the run passes the lock test at 45.651 kHz, and lock_typical fails.

## Without the wire loads

Once the wire loads left the block files, the loop at tt on the schematic started
fast from the ramp, and the swapped OTA drove VCTL up toward the top instead. The lock
bench then ended such a run at VDD − 0.3 V as an error, so the fault gave no figure, and
in the `.ci/run` of commit f02c3af the faulted run went past the bench's 30 minutes.
On the schematic the same fault took VCTL to 1.5 V at tt after 1.8 ms (1240 CPU-s), down
to 0.45 V at ss_cold, and at ff_hot to the OTA's top (1.67 V), where the VCO ran at
3.3 MHz and the run cost 2270 CPU-s.

## A runaway is a result

The lock bench now reads the precharge VCTL from the operating point in reset and ends
a run whose VCTL leaves it by 0.2 V either way after release (a factor of about 4 in
F), which a working loop never does (it locks 2 to 62 mV above the precharge). Such a
run gives its figure, the mean frequency of its last whole CLK cycles, and `runaway =
1`, and the bench exits 0, so lock_typical fails. The other loop benches keep no stop
and still fail a run that does not pass the lock test.

The faulted runs on the drawn core (`signoff sim` of the lock bench on a copy with the
fault's patch and its build, `make netlist gds`) all slide down. From the operating
point in reset V_H sits below V_REF, the first charge window is long because the
release is slow, so V_H rises above V_REF and the swapped OTA lowers VCTL:

| Corner | 0.35 ms VCTL / V_H / V_REF (V) | Stop (ms) | VCTL / V_H / V_REF at stop (V) | Figure (kHz) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.885 / 0.576 / 0.400 | 0.799 | 0.686 / 1.029 / 0.400 | 37.6 | 164 |
| ss_cold | 0.985 / 0.651 / 0.434 | 0.798 | 0.817 / 0.899 / 0.444 | 21.0 | 121 |
| ff_hot | 0.732 / 0.493 / 0.363 | 0.694 | 0.534 / 1.085 / 0.363 | 42.2 | 154 |

These runs used the replica of the block file (precharge 0.886, 1.017 and 0.734 V).

The rows, and so the fault's check in `signoff run`, are still judged on the
schematic. There the loop starts fast, so the swapped OTA drives VCTL up: at tt
(`signoff sim` of the lock bench on a patched copy of commit ef83f79) it reached the
stop at 1.086 V after 0.801 ms with V_H at 0.106 V and V_REF at 0.400 V, and the bench
gave 375.2 kHz with `runaway = 1` for 400 CPU-s.

## On the extracted rows

With the layout key set, the rows and so the fault's check run on the extraction, with
the lvt ring, the replica set on the extraction (precharge 0.925 V at tt) and the OTA
sized for offset. The faulted lock run at tt in the faults check of the `.ci/run` of
commit b25582a no longer slides down: it holds for about 0.3 ms after release and then
runs up. Its traces, read from that run's lock.data:

| Time (ms) | VCTL (V) | V_H (V) | V_REF (V) | Last CLK cycle (kHz) |
|---|---|---|---|---|
| 0.31 (release) | 0.925 | 0.688 | 0.394 | |
| 0.40 | 0.924 | 0.354 | 0.396 | 109.5 |
| 0.50 | 0.924 | 0.356 | 0.398 | 109.0 |
| 0.60 | 0.923 | 0.369 | 0.400 | 108.6 |
| 0.70 | 0.958 | 0.295 | 0.399 | 135.7 |
| 0.80 | 1.003 | 0.214 | 0.400 | 185.9 |
| 0.90 | 1.045 | 0.158 | 0.400 | 250.3 |
| 1.00 | 1.088 | 0.121 | 0.400 | 324.9 |
| 1.089 (stop) | 1.125 | 0.101 | 0.400 | 387.0 |

The run reached the upper stop, precharge + 0.2 V, at 1.089 ms, 21 µs before the end of
its 1.11 ms window, and the bench gave 383.66 kHz with `runaway = 1` for 824 CPU-s, so
lock_typical failed and the fault was caught. V_REF stayed at I_REF·R(code). The `.ci/run`
of commit 04cccf9 gave the same figures. The stop is reached late in the window: why
VCTL holds for 0.3 ms while V_H sits 40 mV below V_REF has not been traced, and a
faulted run that held a little longer would end unlocked and fail as a crash.
