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
a run whose VCTL leaves it by a set span either way after release, which a working
loop never does (it locks 2 to 62 mV above the precharge). The span was 0.2 V (a
factor of about 4 in F) and is now 0.12 V (about 2.1 in F), see below. Such a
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
sized for offset. The faulted lock run at tt in the faults check of `signoff run` no
longer slides down: it holds for about 0.3 ms after release and then runs up. Its
traces, read from lock.data of the faults check in the `.ci/run` of commit e067678:

| Time (ms) | VCTL (V) | V_H (V) | V_REF (V) | Last CLK cycle (kHz) |
|---|---|---|---|---|
| 0.31 (release) | 0.925 | 0.688 | 0.394 | |
| 0.40 | 0.924 | 0.354 | 0.396 | 109.5 |
| 0.50 | 0.924 | 0.356 | 0.398 | 109.0 |
| 0.60 | 0.923 | 0.369 | 0.400 | 108.6 |
| 0.70 | 0.958 | 0.295 | 0.399 | 135.7 |
| 0.80 | 1.003 | 0.214 | 0.400 | 185.9 |
| 0.85 | 1.024 | 0.184 | 0.400 | 215.6 |
| 0.898 (stop) | 1.045 | 0.161 | 0.400 | 250.3 |

In an earlier `.ci/run` of the same circuit with the stop at precharge + 0.2 V (its
commit is not in the history), the faulted run followed the same traces to 0.898 ms and
went on to the stop at 1.089 ms (VCTL 1.125 V, 387.0 kHz for the last cycle), 21 µs
before the end of its 1.11 ms window, for 824 CPU-s. A faulted run that held a little
longer would have ended unlocked and failed as a crash, so the stop now sits at
precharge + 0.12 V, still twice the 0.06 V that the largest pull-in needs (45 % fast,
ff_hot). The run reached it at 0.898 ms, 0.2 ms before the end of the window, and the
bench gave 244.53 kHz with `runaway = 1` for 297 CPU-s, so lock_typical failed and the
fault was caught. V_REF stayed at I_REF·R(code). Why VCTL holds for 0.3 ms while V_H
sits 40 mV below V_REF has not been traced.
