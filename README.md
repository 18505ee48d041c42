# Eldtick

Eldtick is the always-on 100 kHz sleep clock of a SKY130 radio SoC. It is a resistive
frequency-locked loop with no comparator. A cascoded PMOS mirror copies the 100 nA
reference current into two branches. One flows through the trimmed resistor R_REF and
sets V_REF near 0.4 V. The other charges the MIM capacitor C_SW for exactly half an
output period, after which the peak is shared onto a hold capacitor and C_SW is
discharged. A subthreshold folded-cascode OTA integrates V_H − V_REF on its output
capacitor and steers a current-starved VCO running at four times the output
frequency. In lock the peak equals V_REF, so F = 1/(2·R_REF·C_SW) and I_REF cancels.
R_REF is a series pair of res_xhigh_po and res_high_po whose temperature
coefficients cancel.

```
        VDD ─────────────┬──────────────────────────────┬──────────────┐
                   ┌─────┴─────┐ IR        VREF   ┌─────┴────┐        │
 IREF ◄────────────┤  mirror   ├──────────┬──────►│   amp    │ VCTL ┌─┴────┐ CKV
                   │           │ IC       │   VH  │  + C_OUT ├─────►│ vco  ├──────┐
                   │           ├──────┐ ┌─┴────┐ ►│          │      └──────┘      │
                   └───────────┘      └►│ csw  ├─┘└────▲─────┘                    │
                               ┌────────┤C_SW  │◄── PH_CHG PH_SHR PH_DIS ◄──┐     │
 TRIM[5:0] ──────────────────► │  rref  │C_H   │         RST_N (precharge)  │     │
                               └───┬────┴──────┘                      ┌─────┴───┐ │
        VSS ───────────────────────┘                  RST_N ────────► │   seq   │◄┘
                                                                      └────┬────┘
                                                              CLK ◄── hd buffer
```

The sequencer is a two-bit Johnson counter on the VCO clock: two VCO periods of
charge, one of share and one of discharge. CLK is its lower bit, low in reset. While
RST_N is low the OTA is cut off its output capacitor, and VCTL is precharged by a
replica of the VCO's control path that takes the IC branch, so every release starts
near the lock voltage, below it at code 38 at every corner.

## Results

The rows are judged on the schematic. The core is drawn (see Layout below), and with
the VCO ring drawn as one tight group its extraction locks at every corner, but the
extracted rows are not all met yet, so the rows stay on the schematic
(`extracted_rows` in signoff/pending, and Extracted below). Every loop
figure comes from a run that starts from the operating point in reset (or from the
supply ramp), releases RST_N and passes the lock test: the last five CLK cycles within
0.01 % of the five before, four VCO edges in each of those ten cycles, and V_REF within
1 % of the pin current times R(code).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| lock_typical (kHz, code 38) | 95 to 105, tt | 101.27 | | | met |
| trimmed_frequency (%, 27 °C, 1.8 V) | ≤ 1 | 0.378 (code 36) | 0.441 (code 60) | 0.132 (code 1) | met |
| iref_rejection (%) | ≤ 0.5 | 0.024 | 0.025 | 0.033 | met |
| line_sensitivity (%/V) | ≤ 1 | 0.079 | 0.117 | 0.051 | met |
| tc_box (ppm/°C) | ≤ 150 | 41.4 (code 36) | 61.8 (code 60) | 61.3 (code 1) | met |
| tc_box_stretch (ppm/°C) | ≤ 60, tt | 41.4 | | | stretch, met |
| supply_square (%) | ≤ 0.2 | 0.043 | 0.036 | 0.023 | met |
| startup (ms) | ≤ 2 | 0.414 | 0.605 | 0.419 | met |
| power (µW) | ≤ 1.5, tt | 0.728 | | | met |
| power_budget (µW) | ≤ 0.76, tt | 0.728 | | | stretch, met |
| step_overshoot (%) | ≤ 20 | 0.091 | 0.162 | 0.313 | met |
| untrimmed_sigma, phase_margin, model_agreement | | | | | model not built |
| logic_bench, logic_reset, flow_slack, flow_violations | | | | | not built |

The figures are from the `signoff run` in the `.ci/run` of commit f02c3af on a clean
clone, the first with the wire loads out of the block files, and the `.ci/run` of
commit e018c5e gave the same figures to the digits shown. The drawn core's own row,
core_lock_typical, reads 96.43 kHz on the extraction at tt (Layout, below); no other row
has an extracted figure yet. The tc bench trims with the code that R(code)
predicts from one lock at 27 °C, so it can land one code away from the trim bench, as
it did at ff_hot on an earlier commit; in this run both chose the same codes. The open items and the reason for each are in `signoff/pending`.

Every run prints its pull-in, the first CLK cycle after release against the locked
frequency. Released from the precharge at code 38, the loop starts 4.7 % fast at tt,
8.4 % slow at ss_cold and 4.8 % fast at ff_hot (the trim runs). At the trimmed codes it
starts 6.4 % fast at tt, 25 % slow at ss_cold (code 60) and 36 % fast at ff_hot (code 1),
because the precharge follows the process and not the trim. Start-ups from the supply
ramp lock 0.41 to 0.60 ms after the ramp starts, with RST_N released at 0.31 ms.

| Check | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| start from VCTL at VSS, V_H high, RST_N high: lock (ms) | 1.93 | 2.84 | 1.18 | `stall` |
| its bound, slew V_lock·C_OUT/I_max plus 1 ms (ms) | 2.41 | 3.26 | 2.00 | `stall` |
| transistor sequencer on a PWL CKV: miscounts | 0 | 0 | 0 | `counter` |
| CLK duty (%), shortest pulse (µs) | 50.0, 5.00 | 50.0, 5.00 | 50.0, 5.00 | `counter` |
| OTA output sign faults, V_H from VSS to VDD | 0 | 0 | 0 | `amp` |

Block benches at the three corners, from `make blocks` in the `.ci/run` of commit
aa1b37b (recorded in doc/block-benches.txt), before the wire loads left the block files.
The VCO is the block that moved most without them: in the `.ci/run` of commit f02c3af
its floor and top are 237 / 2303 kHz at tt, 156 / 1024 kHz at ss_cold and 187 / 3055 kHz
at ff_hot, with no monotonicity fault.

| Block | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| mirror | IREF pin (V) | 0.744 | 0.449 | 1.053 |
| mirror | IC/IR change from 0.1 to 0.65 V (%) | 0.005 | 0.004 | 0.006 |
| mirror | IC compliance, 1 % of IC (V) | 1.197 | 0.959 | 1.444 |
| rref | R at code 0 / 38 / 63 (MΩ) | 5.17 / 3.93 / 3.11 | 5.77 / 4.38 / 3.47 | 4.56 / 3.46 / 2.74 |
| rref | box TC of R at code 38 (ppm/°C) | 40.9 | 56.9 | 63.3 |
| csw | V_H against IC·t/C_SW | 0.983 | 0.985 | 0.981 |
| amp | DC gain (dB) / Gm (nS) | 61.9 / 74.6 | 60.6 / 79.3 | 62.8 / 69.0 |
| amp | offset at 0.4 V (mV) | −0.05 | 0.11 | −0.18 |
| amp | precharge VCTL (V) | 0.885 | 1.018 | 0.730 |
| vco | floor / top (kHz) | 182 / 1947 | 125 / 850 | 153 / 2649 |
| vco | K_F near 400 kHz (/V), push (/V) | 7.1, 0.056 | 7.5, 0.085 | 7.7, 0.032 |
| vco | CKV rise / fall (ns), crossings per period | 0.090 / 0.082, 2 | 0.129 / 0.135, 2 | 0.103 / 0.103, 2 |
| counter | phase gaps chg to shr, shr to dis, dis to chg (ns) | 0.041, 0.010, −0.049 | 0.092, 0.036, −0.076 | 0.025, 0.010, −0.032 |

The decoded discharge and charge phases overlap by under 0.08 ns at the sequencer's
output. The csw drivers let the charge switch close while SW is still held at VSS, so
at most 8 aC of IC goes to VSS, under 2 parts in 10⁵ of the window's charge.

The counter and amp figures are from the same `make blocks` run, and the stall figures
from the one of commit f02c3af. The stall start
takes V_H to VDD − 0.5 V and VCTL to VSS with RST_N high, and its bound integrates
C_OUT/I over the OTA's output current measured along the way from VSS to the lock VCTL.

The power bench keeps the transistor sequencer at tt and counts four VCO edges in every
cycle of its window. Its 404.5 nA split into 328.1 nA for the mirror (I_REF and its
copies, which feed the other blocks), 35.9 nA for the VCO, 18.6 nA for the sequencer,
9.9 nA for the CLK buffer, 7.9 nA for the switch drivers and 4.0 nA for the OTA's output
branch (the CI run of commit f02c3af).

Whole-loop runs simulate the synthesised sequencer gate for gate in XSPICE, with delays
from the hd Liberty nearest the corner (`eldtick/sequencer.py`), because the kit's flops
lose their state when ngspice steps long (doc/notes/seq-gear-trtol.md). A locked run then
costs 251 to 288 CPU-seconds per simulated ms at tt (`cpu_s_per_ms` of the lock bench,
which includes its operating point), and 190 to 330 in the other loop benches across the
corners. The power bench, with the transistor sequencer under Gear, trtol = 0.2 and a
20 ns step, costs 508. The `.ci/run` of commit e018c5e on a clean clone, with an empty
HOME and gdstk uninstalled beforehand, took 60 minutes on 8 cores. In it the rows of
`signoff run` took 54 minutes with `make blocks` and the drawn core's configuration
beside them, the core's lock on its extraction alone took 41 minutes under that load,
and the planted OTA swap was caught in 343 s.

### Extracted

A `make check` with the layout key set in signoff/eldtick.toml (commit 64dbcce, with
the replica resized as in doc/notes/amp-replica-extracted.md) ran for 50 minutes and
was stopped. The figures it gave on the extracted core are below, beside the
schematic's from the table above.

| Row | Corner | Schematic | Extracted | Cause of the move |
|---|---|---|---|---|
| lock_typical (kHz) | tt | 101.27 | 96.43 | 34.5 fF on SW and 9.2 fF on IC charge with C_SW |
| trimmed_frequency (%) | tt | 0.378 (code 36) | 0.269 (code 42) | the same wiring, taken up by the trim |
| trimmed_frequency (%) | ss_cold | 0.441 (code 60) | 1.81 (code 63, 98.19 kHz) | the ladder ends, because C_SW is not re-centred for that wiring |
| iref_rejection (%) | tt, ss_cold | 0.024, 0.025 | 0.087, 0.065 | |
| line_sensitivity (%/V) | tt, ss_cold | 0.079, 0.117 | 0.161, 0.099 | |
| supply_square (%) | tt, ss_cold | 0.043, 0.036 | 0.045, 0.135 | |
| tc_box (ppm/°C) | tt, ff_hot | 41.4, 61.3 | 40.1 (code 42), 62.0 (code 10) | |

At ff_hot the nominal run from reset failed the lock test (the last five cycles 0.0156 %
off the five before at 122.69 kHz, with VCTL steady within 20 µV), so iref, line and
ripple gave no figure there, and at ss_cold the −20 °C tc run was still settling at the
end of its window. In a separate lock bench on the extraction (commit d8ca9e8, replica
as in the block file) the loop locked at 96.43, 77.36 and 122.70 kHz at tt, ss_cold and
ff_hot, with VCTL at 0.945, 1.113 and 0.780 V against precharges of 0.886, 1.017 and
0.734 V.

### Crossings

`make crossings` runs the block benches and one trim search at the crossings of the
specification's ranges that the three corners miss (configuration crossings/eldtick.toml,
outside signoff/). The block figures are in doc/crossings.md.

| Crossing | Trim code | Frequency (kHz) | Error (%) |
|---|---|---|---|
| ff devices, 85 °C, 1.62 V, res and cap low | 3 | 99.682 | 0.32 |
| ff devices, res and cap high, 27 °C, 1.8 V | 63 | 96.138 | −3.86 |
| ss devices, res and cap low, 27 °C, 1.8 V | 0 | 103.30 | +3.30 |

The two passives-against-transistors cases fall outside the ladder, as the Trim section
of the architecture expects (−3.3 % and +3.5 %), and they are listed in signoff/pending.
They come from `signoff sim crossings/eldtick.toml trim --corner
ff_hot_1v62,ff_passives_high,ss_passives_low` on commit 60ccceb.

### Recorded checks

Two checks that no row of the specification uses are kept as make targets and recorded
here, so `signoff run` skips them. Both are command benches in `eldtick/benches.py` at
the default code 38, and both give a figure only after their run passes the lock test.

The reset bench locks the loop, pulls RST_N low for 5 ms and releases it again (review
finding 8). Its figure is the time from that release until every CLK cycle stays within
1 % of the frequency locked before the reset, and the run must pass the lock test again
on its last window. The centred ripple bench puts the 50 mV, 1 MHz square of `ripple` on
a 1.80 V supply at every corner, centred so that the supply swings from 1.775 to 1.825 V,
whereas the square of `ripple` sits on top of the corner's supply. Its figure is the mean
frequency of the 20 cycles after the square starts against the 20 cycles on the clean
1.80 V before it.

| Check | Corner | Figure | Limit or aim | Target |
|---|---|---|---|---|
| reset: back within 1 % after RST_N low for 5 ms (ms) | ff_hot | 0.083 | back within 1 %, the review's aim | `make reset` |
| centred ripple: frequency shift (%) | tt | −0.0007 | none (supply_square allows 0.2 for the square on top of VDD) | `make ripple-centred` |
| centred ripple: frequency shift (%) | ss_cold | +0.0016 | none | `make ripple-centred` |
| centred ripple: frequency shift (%) | ff_hot | −0.0015 | none | `make ripple-centred` |

In the reset run the loop locked at 129.84 kHz before the reset and at 129.83 kHz at the
end. CLK stayed low while RST_N was low, and VCTL was held at the precharge (0.734 V)
with a dip to 0.718 V for a fraction of a microsecond as RST_N fell, so VCTL does not run
to a rail. The first CLK cycle after release was 5.3 % slow. The run simulated 6.6 ms
and cost 1910 CPU-seconds (290 per simulated ms). The centred ripple runs cost 337, 308
and 383 CPU-seconds at tt, ss_cold and ff_hot, locked at 101.27, 80.76 and 129.82 kHz.
Both targets ran on the block files of commit f11463c, in which the wire loads left the
schematic, which is why tt locks at 101.27 kHz here against 99.973 kHz above.

## Layout

![Drawn core](doc/layout.png)

The core is drawn whole by one gdstk script, `layout/core.py` (`make gds`, written to
build/gds/core.gds). It reads the five block files, asks Magic's sky130 generators for
one cell of each device size, and places the devices in 22 rows. From the bottom they
are the VCO group, the VCO's bias, C_OUT in nine units with the VCO's rail cap, the
amp, the R_REF trim switches and stripes, the csw drivers, the csw switches beside
C_SW and C_H, the mirror's reset steering and cascodes, the bias resistor, the mirror's
taps, and the three main legs. Each row of the main legs is ABC CBA, and a ring of
shorted dummies surrounds the array. R_REF's stripes run in chain order with two
dummies at each end, alternately flipped so that neighbouring stripes are joined head
to head by short met2 links.

Outside the VCO group every device has its own guard ring of substrate or well taps.
Gates leave each device downwards and sources, drains and bodies upwards, on met2 stubs
to met3 tracks in a channel on each side of the row. A net on more than one track is
joined by a met2 riser at the nearest free column. Ports and supplies run on met2
trunks at the left edge, and V_REF and V_H run on trunks and tracks with VSS on both
sides. Every port is labelled in the top cell, and so are VREF, VH, VCTL, SW and the
ring node xvco_a1, which the benches probe.

The VCO group holds the ring, its a1 buffer, the two b inverters, the level shifter and
the CKV buffer. Its devices have no guard rings of their own. The PMOS sit in one row
inside two n-tap rings (VL for the ring and buffers, VDD for the shifter), the NMOS in
a mirrored row inside one VSS tap ring, and the starving devices in rows of their own
above and below. Every net local to the group runs on li1 between the rows, reached by
short met1 stubs, and only pb, FLOOR, VL, VSS, VDD and CKV leave it for the channels.

| Figure | Value | Run |
|---|---|---|
| size (µm) | 292.5 × 621.9 | `make gds` |
| core.area_um2 | 181,920 | `signoff run signoff/core.toml --only drc,lvs,pex` |
| core.wiring_fF | 5,103 | same |
| devices placed | 283, of which 30 dummies | `make gds` |
| core_lock_typical, extracted, tt, code 38 (kHz) | 96.43 (95 to 105) | lock bench on the extraction, commit d8ca9e8 |
| wiring on SW, IC (fF) | 34.5, 9.2 | `signoff extract` |
| on V_H, V_REF, VCTL (fF) | 69.0, 58.8, 154.9 | `signoff extract` |
| on the ring nodes a1, a2, a3 (fF) | 3.83, 2.38, 2.04 (14.3, 11.1, 13.9 before the group) | `signoff extract` |
| on CKV (fF) | 8.71 | `signoff extract` |
| VCO top at VCTL = VDD − 0.3 V, tt, ss_cold, ff_hot (kHz) | 1406, 522, 2198 | `vco_top` on the extraction |
| the same against the 400 kHz of a 100 kHz lock | 3.51, 1.31, 5.49 | `vco_top` |
| VCO top at sf and fs (kHz) | 387, 1604 | `vco_top` in crossings/eldtick.toml |

DRC (the kit's KLayout deck and Magic's rules), LVS and PEX pass in `signoff run
signoff/core.toml`, which also plants a layout fault (tests/faults/layout_last_join.patch,
one stripe join of the bias resistor left out) and sees LVS refuse it. The extracted
lock runs 4.8 % below the 101.27 kHz of the schematic at tt, mostly from the wiring on
SW and IC that charges with C_SW (3.5 % of its 1.245 pF).

a1 stays above the 3 fF aimed at, because it carries the a1 buffer's four gates and
the ring's longest track; the devices alone put about 2.4 fF on it. The top at ss_cold
is 1.31 times what a 100 kHz lock needs, against the 1.5 we ask (`vco_top.headroom` in
signoff/pending), and at sf the extracted VCO can't reach 400 kHz. A ring with lvt
NMOS and a bypass cap on FLOOR gives 708 kHz at ss_cold and 512 kHz at sf on the
extraction and is the next step (doc/notes/layout-ring-load.md). The layout notes in
doc/notes/ (layout-*.md) give each DRC, LVS and extraction failure met on the way.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, shared with the digital baseband |
| VSS | ground | |
| IREF | input | 100 nA drawn out of the pin by the SoC's reference sink; the pin stays at or above 0.15 V at ss_cold (0.45 V in the mirror bench) |
| TRIM[5:0] | input, static | R_REF trim code, R_REF = R_M·(1.25 − 0.00794·code); a higher code gives a higher frequency; default 38 |
| RST_N | input | active-low reset from the SoC's power-on reset; low while VDD ramps and for at least 0.3 ms after VDD is in range |
| CLK | output | 100 kHz, 50 % duty, low in reset; drives one sky130_fd_sc_hd clock-buffer input and 50 fF |

## Blocks

| Block | File | Bench |
|---|---|---|
| mirror | spice/mirror.spice | benches/mirror.sp |
| rref | spice/rref.spice | benches/rref.sp through `eldtick.benches rref` |
| csw | spice/csw.spice | benches/csw.sp, benches/window.sp (C_SW' and δ over temperature) |
| amp | spice/amp.spice | benches/amp.sp, with benches/zero_figure.py on its sign faults |
| vco | spice/vco.spice | benches/vco.sp, with benches/zero_figure.py on its monotonicity faults; `vco_top` on the core |
| core | spice/core.spice, the five blocks; drawn by layout/core.py | `signoff/core.toml`: DRC, LVS, PEX, the lock and `vco_top` on the extraction |
| seq | rtl/seq.sv, synthesised by Yosys onto sky130_fd_sc_hd | benches/counter.sp through `eldtick.counter` |
| eldtick | spice/eldtick.spice: core, seq and the CLK buffer | benches/loop.sp through `eldtick.benches` |

The whole-loop benches (lock, power, iref, trim, tc, line, ripple, startup, step, stall,
reset, ripple_centred) are command benches in `eldtick/benches.py`. Each builds its deck
from benches/loop.sp and the netlist that signoff gives the run, puts the XSPICE
sequencer of `eldtick/sequencer.py` in place of the synthesised cells (but for power),
pins V_REF at the start, and restores res_xhigh_po's temperature coefficient on every
instance it finds there (`eldtick/netlist.py`), since ngspice drops it. A run that fails
the lock test, or whose V_REF is more than 1 % off, makes its bench exit non-zero. The
lock bench alone ends a run whose VCTL leaves the precharge by 0.2 V either way after
release and gives that runaway its figure, the mean frequency of its last whole CLK
cycles, so that a broken loop fails lock_typical (the planted OTA swap reaches a
stop within 0.8 ms, doc/notes/fault-runaway-loop.md). The benches' own checks
(`counter.miscounts`, `amp.sign_faults`, `vco.mono_faults`, `vco_top.headroom`,
`stall.bound`, `trim.code_response`) do the same unless signoff/pending lists them.

The error budget is in doc/budget.rst and the review findings with their tests in
doc/design_review.rst. Design failures met on the way are in doc/notes/.

## Use

The project needs the `signoff` command, ngspice, Yosys, Magic, the sky130A PDK under
$PDK_ROOT, and Python 3.11 with pip. The Python packages it imports (numpy, pytest and
gdstk) are listed in requirements.txt, and every make target that builds installs them
first through `make deps`, so a new machine needs no step of its own. The layout plot
needs the klayout module of $PYTHON_EXE.
Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the open list in `signoff/pending`.

```
make lock     # the whole circuit locking at tt: frequency, drift, CPU cost, then power
make check    # unit tests, signoff run on every bench at every corner, open items (what CI runs)
```

`make gds` draws the core and `make layout-png` redraws doc/layout.png from it.
`make check` runs `signoff run` of signoff/eldtick.toml and of signoff/core.toml and
`make blocks` side by side. `make blocks` runs the
block benches, the transistor sequencer (`counter`) and the start from the worst state
(`stall`) at the three corners, with `vco_top` on the extraction from
signoff/core.toml, writes their figures to build/blocks.txt and fails when a bench
fails. `signoff run` skips these benches, because no row of the specification
uses them.

`make crossings` runs the block benches and a trim search at the range crossings
(crossings/eldtick.toml), and `make mismatch` the block benches over 30 fixed seeds at
tt (mismatch/blocks.toml). Neither is part of CI, and both record their figures in
doc/crossings.md and doc/budget.rst.

`make reset` and `make ripple-centred` run the recorded checks, about 32 and 7 minutes on
one and three cores. Neither is part of CI.

`make gmid` writes the gm/ID tables used for sizing to build/gmid/.
