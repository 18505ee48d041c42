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
near the lock voltage: at code 38 on the extraction, 8 mV above it at tt, 38 mV below
at ss_cold and 6 mV below at ff_hot (`stall` in the `.ci/run` of commit 32a904f).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, shared with the digital baseband |
| VSS | ground | |
| IREF | input | 100 nA drawn out of the pin by the SoC's reference sink; the pin stays at or above 0.15 V at ss_cold (0.45 V in the mirror bench) |
| TRIM[5:0] | input, static | R_REF trim code, R_REF = R_M·(1.2505 − 0.007952·code), so ±25.05 % in steps of at most 0.797 % of R_M; a higher code gives a higher frequency; default 38 |
| RST_N | input | active-low reset from the SoC's power-on reset; low while VDD ramps and for at least 0.3 ms after VDD is in range |
| CLK | output | 100 kHz, 50 % duty, low in reset; drives one sky130_fd_sc_hd clock-buffer input and 50 fF |

## Results

Every row is judged on the extracted core: the layout key of signoff/eldtick.toml hands
each bench the flat netlist that signoff extracts from the drawn core. The extracted
column is the `signoff run` in the `.ci/run` of commit 32a904f on a clean clone, which
ended in SIGNOFF PASS for both configurations (the stretch row power_budget is reported
as missed and listed in signoff/pending). The logic and flow rows use no netlist of the
core beyond its pins, and their figures are from the same run. The schematic column is
the `.ci/run` of commit e018c5e, on the block files before the lvt ring, the FLOOR
bypass, the smaller C_SW, the replica set on the extraction, the OTA sized for offset
and the wider xhigh sections. doc/datasheet.md gives the same run's figures with the
power split, the trim table and the main curves, written by doc/datasheet.py. Every loop figure
comes from a run that starts from the operating point in reset (or from the supply
ramp), releases RST_N and passes the lock test: the last five CLK cycles within 0.01 %
of the five before, four VCO edges in each of those ten cycles, and V_REF within 1 % of
the pin current times R(code).

| Row | Limit | Corner | Schematic | Extracted | State |
|---|---|---|---|---|---|
| lock_typical (kHz, code 38) | 95 to 105 | tt | 101.27 | 100.04 | met |
| trimmed_frequency (%, 27 °C, 1.8 V) | ≤ 1 | tt | 0.378 (code 36) | 0.039 (code 38) | met |
| | | ss_cold | 0.441 (code 60) | 0.212 (code 61) | met |
| | | ff_hot | 0.132 (code 1) | 0.097 (code 4) | met |
| iref_rejection (%) | ≤ 0.5 | tt | 0.024 | 0.031 | met |
| | | ss_cold | 0.025 | 0.033 | met |
| | | ff_hot | 0.033 | 0.046 | met |
| line_sensitivity (%/V) | ≤ 1 | tt | 0.079 | 0.015 | met |
| | | ss_cold | 0.117 | 0.025 | met |
| | | ff_hot | 0.051 | 0.032 | met |
| tc_box (ppm/°C, trimmed code) | ≤ 150 | tt | 41.4 | 40.5 | met |
| | | ss_cold | 61.8 | 58.5 | met |
| | | ff_hot | 61.3 | 63.1 | met |
| tc_box_stretch (ppm/°C) | ≤ 60 | tt | 41.4 | 40.5 | stretch, met |
| supply_square (%) | ≤ 0.2 | tt | 0.043 | 0.013 | met |
| | | ss_cold | 0.036 | 0.091 | met |
| | | ff_hot | 0.023 | 0.016 | met |
| startup (ms from the ramp) | ≤ 2 | tt | 0.414 | 0.706 | met |
| | | ss_cold | 0.605 | 0.839 | met |
| | | ff_hot | 0.419 | 0.622 | met |
| power (µW) | ≤ 1.5 | tt | 0.728 | 0.784 | met |
| power_budget (µW) | ≤ 0.76 | tt | 0.728 | 0.784 | stretch, missed (pending) |
| step_overshoot (%) | ≤ 20 | tt | 0.091 | 0.743 | met |
| | | ss_cold | 0.162 | 2.04 | met |
| | | ff_hot | 0.313 | 4.24 | met |
| untrimmed_sigma (σ/mean, 30 draws, code 38) | ≤ 0.02 | tt | – | 0.0052 | met |
| phase_margin (°, model) | ≥ 45 | tt | – | 78.6 | met |
| | | ss_cold | – | 76.4 | met |
| | | ff_hot | – | 77.5 | met |
| model_agreement (%, code 38) | ≤ 0.3 | tt | – | 0.011 | met |
| | | ss_cold | – | 0.032 | met |
| | | ff_hot | – | 0.008 | met |
| logic_bench (failures) | 0 | none | – | 0 | met |
| logic_reset (unknown outputs) | 0 | none | – | 0 | met |
| flow_slack (ns, slow and fast, 5 % derate) | ≥ 0 | its own | – | 0.2345 (hold, fast) | met |
| flow_violations (routing, antenna) | 0 | its own | – | 0 | met |
| trim_step (% of (R(0) + R(63))/2, own row) | ≤ 0.8 | tt | 0.797 | – | met |
| | | ss_cold | 0.797 | – | met |
| | | ff_hot | 0.797 | – | met |
| trim_span (%, (R(0) − R(63))/(R(0) + R(63)), own row) | ≥ 25 | tt | 25.05 | – | met |
| | | ss_cold | 25.05 | – | met |
| | | ff_hot | 25.04 | – | met |

Moves of more than 0.2 % of F or 10 ppm/°C, and their causes:

- lock_typical, −1.21 %. SW and IC carry 20.0 and 17.0 fF of wiring, which charge with
  C_SW and add 3.0 % to it; C_SW is drawn 2.1 % smaller for them
  (doc/notes/csw-extracted-wiring.md). The current block files on the schematic lock at
  103.36 kHz at tt (`signoff sim signoff/eldtick.toml lock --corner tt --schematic` on
  commit 988b7df), so schematic to extraction is −3.2 %, of which the SW and IC wiring
  are about 2.9 %; the other 0.3 % has not been traced to a net.
- trimmed_frequency at tt and ss_cold, 0.34 and 0.23 % of F. The residue is where the
  lock falls on the code grid, whose steps are 0.64 to 1.06 % of the local value; the
  extracted tt lock at code 38 lands 0.039 % from 100 kHz.

The other moves stay within 0.2 % of F (line moves at most 0.035 % over the 0.36 V
range) and 3.3 ppm/°C. Start-up and overshoot are not frequency figures; both grew with
the changes above, and neither has been traced to one of them.

trim_step and trim_span are our own rows, not locked ones. They hold the trim to the
specification's wording on the rref block file, at each corner, in the same run; the
extraction adds no resistance to the ladder. untrimmed_sigma read 0.0038 in the
`.ci/run` of commit 988b7df, before each trim switch got its series copy, and 0.0052
now, at the budget's root sum of 0.52 %; the move has not been traced.

The tc bench trims with the code that R(code) predicts from one lock at 27 °C, and in
this run it chose the trim bench's codes. Every run prints its pull-in, the first CLK
cycle after release against the locked frequency. Released from the precharge at code
38, the loop starts 4.4 % fast at tt, 28 % slow at ss_cold and 4.0 % slow at ff_hot
(`iref`, 100 nA, at each corner's temperature); in the trim searches at 27 °C, 28 % slow
at ss_cold (code 61) and 36 % fast at ff_hot (code 4), because the precharge follows the
process and not the trim.

The power bench's 435.3 nA at 100.04 kHz splits into 328.1 nA for the mirror (I_REF and
its copies, which feed the other blocks), 33.4 nA for the VCO, 8.0 nA for the switch
drivers and 4.0 nA for the OTA's output branch in its schematic run with the same block
files, and 21.4 nA for the sequencer and 9.8 nA for the CLK buffer, outside the core, in
the extracted run: 404.7 nA in all. The other 30.5 nA are the extracted wiring, most of
it on the VCO (58 nA extracted against 33 nA on the schematic) and the csw drivers
(13.5 against 8.0 nA), from a scratch run of the power deck with the core's VDD split by
device group (doc/notes/power-extracted-wiring.md).

| Check | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| start from VCTL at VSS, V_H high, RST_N high: lock (ms) | 1.96 | 2.91 | 1.27 | `stall` |
| its bound, slew V_lock·C_OUT/I_max plus 1 ms (ms) | 2.47 | 3.33 | 2.07 | `stall` |
| transistor sequencer on the VCO's own CKV: miscounts | 0 | 0 | 0 | `counter` |
| its CKV (kHz), CLK duty (%), shortest pulse (µs) | 394.9, 50.0, 5.06 | 399.7, 50.0, 5.00 | 400.4, 50.0, 4.99 | `counter` |
| OTA output sign faults, V_H from VSS to VDD | 0 | 0 | 0 | `amp` |
| VCO monotonicity faults | 0 | 0 | 0 | `vco` |
| VCO top at VCTL = VDD − 0.3 V, extracted (kHz), against 400 kHz | 2330, 5.82 | 698, 1.75 | 4312, 10.8 | `vco_top` |

These are from `make blocks` in the `.ci/run` of commit 32a904f. The stall start takes V_H to
VDD − 0.5 V and VCTL to VSS with RST_N high, and its bound integrates C_OUT/I over the
OTA's output current measured along the way from VSS to the lock VCTL. The block
benches run on the block files, with no wiring:

| Block | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| mirror | IREF pin (V) | 0.744 | 0.449 | 1.053 |
| mirror | IC/IR change from 0.1 to 0.65 V (%) | 0.005 | 0.004 | 0.006 |
| mirror | IC compliance, 1 % of IC (V) | 1.197 | 0.959 | 1.444 |
| rref | R at code 0 / 38 / 63 (MΩ) | 5.18 / 3.93 / 3.10 | 5.78 / 4.38 / 3.46 | 4.57 / 3.46 / 2.74 |
| rref | largest step, % of (R(0) + R(63))/2 / half-span (%) | 0.797 / 25.05 | 0.797 / 25.05 | 0.797 / 25.04 |
| rref | box TC of R at code 38 (ppm/°C) | 39.9 | 57.1 | 62.3 |
| csw | V_H against IC·t/C_SW | 0.993 | 0.994 | 0.993 |
| amp | DC gain (dB) / Gm (nS) | 67.0 / 75.0 | 66.3 / 80.3 | 67.4 / 69.1 |
| amp | offset at 0.4 V (mV) | 0.009 | 0.093 | −0.066 |
| vco | floor / top (kHz) | 286 / 3987 | 200 / 1431 | 147 / 6294 |
| vco | K_F near 400 kHz (/V), push (/V) | 5.3, 0.036 | 7.8, 0.075 | 9.2, 0.027 |
| counter | phase gaps chg to shr, shr to dis, dis to chg (ns) | 0.041, 0.009, −0.050 | 0.092, 0.035, −0.076 | 0.025, 0.010, −0.032 |

The decoded discharge and charge phases overlap by under 0.08 ns at the sequencer's
output. The csw drivers let the charge switch close while SW is still held at VSS, so
at most 8 aC of IC goes to VSS, under 2 parts in 10⁵ of the window's charge.

Whole-loop runs simulate the synthesised sequencer gate for gate in XSPICE, with delays
from the hd Liberty nearest the corner (`eldtick/sequencer.py`), because the kit's flops
lose their state when ngspice steps long (doc/notes/seq-gear-trtol.md). On the
extraction a loop run costs 440 to 550 CPU-seconds per simulated ms with the machine
otherwise idle (scratch runs) and 520 to 1800 under the load of `make check`
(`cpu_s_per_ms` in the run below); about 110 timepoints fall at each
CKV edge (doc/notes/ci-loop-bench-time.md). The project's CI stopped the submission of
commit 612d9e5 at its 7200 s, when every run from reset still simulated a fixed 0.70 ms;
the `.ci/run` of commit 1af0c8b here had taken 118 minutes and 798 CPU-minutes. Runs now
end once settled and share identical decks (doc/notes/ci-settled-stop.md). The `.ci/run`
of commit 32a904f on a clean clone, with an empty HOME and gdstk uninstalled beforehand
and nothing else running, ended with exit 0 and SIGNOFF PASS for both configurations in
83 minutes on 8 cores (559 CPU-minutes): the rows of `signoff run` took 4248 s, the
three planted faults 702 s after them, and `make blocks` ended within the rows.

### Model

model/eldtick.sv is the loop as a sampled system in real-number SystemVerilog, one step
per CLK cycle, and model/model_tb.sv runs it in Icarus:

| Step | Equation |
|---|---|
| period | T = 4/F_VCO(VCTL), F_VCO measured at the precharge and 50 mV above, linear in ln F |
| charge | V_pk = IC·(T/2)/C_SW' + δ |
| share | V_H ← V_H + α·(V_pk − V_H), α = C_SW'/(C_SW' + C_H') |
| OTA | VCTL ← VCTL + G_m·(V_H − V_REF − V_os)·T/C_OUT |
| reference | V_REF = I_REF·R_M·(1.2505 − 0.007952·code)·(1 + tc1·ΔT + tc2·ΔT²) |
| lock | F = IC/(2·C_SW'·(V_REF + V_os − δ)) |
| loop gain | g = (G_m·T/C_OUT)·(V_pk − δ)·K_F, L(z) = g·α·z/((z − 1)(z − 1 + α)) |

The `model`, `loop` and `spread` benches (`eldtick/model.py`) measure these parameters
on the netlist that signoff gives the run, the extracted core, at the run's corner and
mismatch draw. Two DC points with V_H held 5 mV either side of V_REF and VCTL held at
the precharge give G_m and V_os, and a third with SW held at mid-ramp gives IC, which
predicts the lock period. One transient then drives the phases from sources (benches/
forced.sp): six cycles 1.5 % longer and six 1.5 % shorter than that period, whose held
V_H give IC/C_SW' and δ, the first shorter cycle gives α, and a last cycle with VCTL
50 mV higher gives the second VCO point. C_SW' and C_OUT are the MIM units on SW and
VCTL at the corner plus the extracted wiring on SW and IC and on VCTL, and R_REF's
temperature coefficients come from the rref deck at −20, 27 and 85 °C. Two false starts
on the way are in doc/notes/model-block-parameters.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_REF (V) | 0.4000 | 0.4310 | 0.3627 |
| IC (nA), C_SW' (pF), δ (mV) | 100.15, 1.250, −0.53 | 96.88, 1.400, −0.79 | 102.86, 1.107, −1.28 |
| α | 0.692 | 0.700 | 0.680 |
| G_m (nS), V_os (mV), C_OUT (pF) | 76.2, 0.019, 10.27 | 69.9, 0.204, 11.53 | 78.7, −0.148, 9.09 |
| model lock, code 38 (kHz) | 100.03 | 80.069 | 127.66 |
| transistor lock, code 38 (kHz) | 100.04 | 80.095 | 127.65 |
| model_agreement (%) | 0.011 | 0.032 | 0.008 |
| K_F at lock (/V), g | 7.24, 0.215 | 8.04, 0.263 | 9.35, 0.231 |
| phase_margin (°) | 78.6 | 76.4 | 77.5 |

These are the `model` and `loop` benches at the three corners in the `signoff run` of
the `.ci/run` of commit 32a904f; the transistor lock runs from
reset at code 38 and passes the lock test. The fault tests/faults/cout_tenth.patch draws
C_OUT as one unit of a tenth of its area, and the `loop` bench then reads C_OUT =
1.06 pF, g = 2.08 and a phase margin of 28.7° at tt (`signoff sim` of `loop` on a
patched copy), so phase_margin catches it.

`make model-checks` runs the `loop` bench at each corner and the `spread` bench over its
30 draws at −20, 27 and 85 °C, takes each parameter between those temperatures on a
quadratic, and writes doc/model-checks.md: the trimmed frequency in 5 °C steps at each
corner, the box TC of each draw, and the trim of a part 3σ slow or fast at ss_cold and
ff_hot. It takes about 12 minutes on 8 cores and is not part of CI. On commit 5878dbe
it gave:

| Check | tt | ss_cold | ff_hot | Aim |
|---|---|---|---|---|
| box TC, −20 to 85 °C in 5 °C steps, trimmed (ppm/°C) | 40.7 (code 38) | 69.2 (code 61) | 65.2 (code 4) | tc_box, 150 |
| box TC of the 30 draws: mean, σ, largest (ppm/°C) | 42.2, 2.1, 48.5 | | | tc_box, 150 (review finding 6) |
| untrimmed σ/mean of the 30 draws at 27 °C (%) | 0.376 | | | untrimmed_sigma, 2 |
| error after trim of a part 3σ slow / fast (%) | | −0.370 / −0.182 | +0.284 / −0.059 | 1 (review finding 12) |

The fine sweep finds the box TC above the tc bench's three points at ss_cold and
ff_hot (58.7 and 61.8 in the `.ci/run` of commit 988b7df), because the curve peaks
between them, near 45 °C at ss_cold and 15 °C at ff_hot. The same target on commit
597647b, before the wider xhigh sections, gave 64.8 ppm/°C at ss_cold: its −20 °C point
lay 0.03 % higher, with IC read 0.16 % lower and δ 0.69 mV higher, which the lock
equation nearly cancels. The 3σ part is the model's lock at each code scaled by
1 ± 3·0.376 %; the slow part at ss_cold takes code 62, one below the top of the ladder.
The untrimmed_sigma row itself is judged at tt and 27 °C by `signoff run` over the 30
seeds; in the same `make model-checks` it read 0.0038 at 27 °C and 0.0040 and 0.0036 at
−20 and 85 °C, and 0.0061 on commit 597647b, before the wider xhigh sections.

### Crossings

`make crossings` runs the block benches and one trim search at the crossings of the
specification's ranges that the three corners miss (configuration crossings/eldtick.toml,
outside signoff/). The block figures are in doc/crossings.md.

| Crossing | Schematic: code, kHz, error (%) | Extracted: code, kHz, error (%) | VCO top, extracted (kHz, times 400 kHz) |
|---|---|---|---|
| ff devices, 85 °C, 1.62 V, res and cap low | 3, 99.682, 0.32 | 4, 100.08, 0.080 | |
| ff devices, res and cap high, 27 °C, 1.8 V | 63, 96.138, −3.86 | 63, 96.501, −3.50 | |
| ss devices, res and cap low, 27 °C, 1.8 V | 0, 103.30, +3.30 | 0, 102.92, +2.92 | |
| sf, 27 °C, 1.8 V | | 38, 100.06, +0.056 | 510, 1.28 |
| fs, 27 °C, 1.8 V | | 38, 99.948, −0.052 | 3756, 9.39 |

The two passives-against-transistors cases fall outside the ladder, as the Trim section
of the architecture expects (−3.3 % and +3.5 %), and they are listed in signoff/pending.
The schematic column is `signoff sim crossings/eldtick.toml trim --corner
ff_hot_1v62,ff_passives_high,ss_passives_low` on commit 60ccceb. The extracted column is
`signoff sim crossings/eldtick.toml trim --corner` at each crossing on the drawn core,
on commit 19e621e, whose trim bench there settles for 0.9 ms; the VCO top is
`vco_top` in the same configuration on commit e067678. The precharge follows the
process corner but not the skew or the passives, so at the crossings a release starts
further from lock: at sf 23 % slow, and with the rows' 0.5 ms settle the sf run was
still 0.0154 % per five cycles from settled (0.01 % asked) at its end. Every extracted
search passed the lock test, and F followed 1/R_REF across the codes tried
(`code_response` 0.990 to 0.993).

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

| Check | Corner | Schematic | Extracted | Limit or aim | Target |
|---|---|---|---|---|---|
| reset: back within 1 % after RST_N low for 5 ms (ms) | ff_hot | 0.083 | 0.087 | back within 1 %, the review's aim | `make reset` |
| centred ripple: frequency shift (%) | tt | −0.0007 | −0.060 | none (supply_square allows 0.2 for the square on top of VDD) | `make ripple-centred` |
| centred ripple: frequency shift (%) | ss_cold | +0.0016 | +0.0021 | none | `make ripple-centred` |
| centred ripple: frequency shift (%) | ff_hot | −0.0015 | +0.026 | none | `make ripple-centred` |

The extracted figures are from both targets on commit e067678; the schematic ones from
the block files of commit f11463c, in which the wire loads left the schematic. In the
extracted reset run the loop locked at 127.21 kHz before the reset and at 127.21 kHz at
the end. CLK stayed low while RST_N was low, and VCTL was held near the precharge: 0.774 V
locked, 0.759 V at its lowest while RST_N was low and 0.778 V at release, so VCTL does
not run to a rail. The first CLK cycle after release was 2.5 % fast. The run simulated
6.4 ms and cost 2130 CPU-seconds (333 per simulated ms, beside the other recorded runs).
The centred ripple runs cost 558, 516 and 625 CPU-seconds at tt, ss_cold and ff_hot and
locked at 100.01, 80.23 and 127.30 kHz. The tt shift grew from −0.0007 to −0.060 % on
the extraction; its cause has not been traced.

## Layout

![Drawn core](doc/layout.png)

The core is drawn whole by one gdstk script, `layout/core.py` (`make gds`, written to
build/gds/core.gds). It reads the five block files, asks Magic's sky130 generators for
one cell of each device size, and places the devices in 24 rows. From the bottom they
are the VCO group, the VCO's bias, C_OUT in nine units with the VCO's caps, the amp
(its sink and fold-bias stacks in two rows of their own), the R_REF trim switches (each beside its always-on series copy) and stripes, the csw drivers, the csw switches beside
C_SW and C_H, the mirror's reset steering and cascodes, the bias resistor, the mirror's
taps, and the three main legs. Each row of the main legs is ABC CBA, and a ring of
shorted dummies surrounds the array. R_REF's stripes run in chain order with two
dummies at each end, alternately flipped so that neighbouring stripes are joined head
to head by short met2 links. The res_xhigh_po sections are 1.41 µm wide, which takes
R_REF's mismatch σ from 0.170 to 0.052 %, and the two longest are drawn as five and two
stripes in series (doc/notes/rref-xhigh-mismatch.md).

Outside the two groups below every device has its own guard ring of substrate or well taps.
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
The group is drawn mirrored, so that the shifter and the CKV buffer sit next to the
trunks.

The csw group is drawn the same way: the drivers' PMOS in one row, their NMOS and the
six switches in the row below, the driver nets on li1 between the rows. SW, V_H and IC
leave the switches downward on met2, and each PH line joins its gates on li1 and leaves
once. C_SW and C_H sit in the row above.

| Figure | Value | Run |
|---|---|---|
| size (µm) | 300.8 × 635.1 | `make gds` |
| core_lock_typical, tt (kHz) | 100.04 (95 to 105) | `signoff run signoff/core.toml` in the `.ci/run` of commit 32a904f |
| core.area_um2 | 191,021 | same |
| core.wiring_fF | 5,484 | same |
| devices placed | 311, of which 30 dummies | `make gds` |
| wiring on SW, IC (fF) | 20.0, 17.0 | `signoff extract` |
| on V_H, V_REF, VCTL (fF) | 60.5, 67.6, 145.2 | `signoff extract` |
| on the ring nodes a1, a2, a3 (fF) | 3.83, 2.38, 2.04 (14.3, 11.1, 13.9 before the group) | `signoff extract` |
| on CKV, the csw driver nets, PH_CHG, PH_SHR, PH_DIS (fF) | 2.91, 27.9 in all (113 before the group), 5.4, 4.6, 3.7 | `signoff extract` |
| VCO top at VCTL = VDD − 0.3 V, tt, ss_cold, ff_hot (kHz) | 2330, 698, 4312 | `vco_top` on the extraction, `make blocks` in the `.ci/run` of commit 32a904f |
| the same against the 400 kHz of a 100 kHz lock | 5.82, 1.75, 10.8 | `vco_top` |
| VCO top at sf, fs (kHz) | 510 (1.28 times), 3756 (9.39 times) | `vco_top` through `signoff sim` on crossings/eldtick.toml, commit e067678 |

DRC (the kit's KLayout deck and Magic's rules), LVS and PEX pass in `signoff run
signoff/core.toml`, which also plants a layout fault (tests/faults/layout_last_join.patch,
one stripe join of the bias resistor left out) and sees LVS refuse it. The wiring on SW
and IC charges with C_SW and adds 3.0 % to it, so C_SW is drawn at 24.54 µm, 2.1 % less
plate than the 24.8 µm that the plate alone would need; the tt lock at code 38 gives
100.03 kHz (doc/notes/csw-extracted-wiring.md).

a1 stays above the 3 fF aimed at, because it carries the a1 buffer's four gates and
the ring's longest track; the devices alone put about 2.4 fF on it. The ring's
pull-downs and the a1 buffer's NMOS are lvt, and FLOOR has a 50 fF bypass, which
brought the extracted top at ss_cold from 522 to 708 kHz. At sf the top is still under
the 1.5 times we ask (`vco_top.headroom` in signoff/pending, doc/notes/layout-ring-load.md).
The layout notes in doc/notes/ (layout-*.md) give each DRC, LVS and extraction failure
met on the way.

## Blocks

| Block | File | Bench |
|---|---|---|
| mirror | spice/mirror.spice | benches/mirror.sp |
| rref | spice/rref.spice | benches/rref.sp through `eldtick.benches rref` |
| csw | spice/csw.spice | benches/csw.sp, benches/window.sp (C_SW' and δ over temperature) |
| amp | spice/amp.spice | benches/amp.sp, with benches/zero_figure.py on its sign faults |
| vco | spice/vco.spice | benches/vco.sp, with benches/zero_figure.py on its monotonicity faults; `vco_top` on the core |
| core | spice/core.spice, the five blocks; drawn by layout/core.py | `signoff/core.toml`: DRC, LVS, PEX, the lock and `vco_top` on the extraction |
| seq | rtl/seq.sv, synthesised by Yosys onto sky130_fd_sc_hd | benches/seq_tb.sv in Icarus through `eldtick.seqbench`, on the RTL and the gates; benches/counter.sp through `eldtick.counter`; flow/ through OpenROAD by `eldtick.flow` |
| eldtick | spice/eldtick.spice: core, seq and the CLK buffer | benches/loop.sp through `eldtick.benches` |
| model | model/eldtick.sv, run by model/model_tb.sv in Icarus | benches/forced.sp through `eldtick.model` (`model`, `loop`, `spread`); tests/test_model.py |

The whole-loop benches (lock, power, iref, trim, tc, line, ripple, startup, step, stall,
reset, ripple_centred) are command benches in `eldtick/benches.py`. Each builds its deck
from benches/loop.sp and the netlist that signoff gives the run, puts the XSPICE
sequencer of `eldtick/sequencer.py` in place of the synthesised cells (but for power),
pins V_REF at the start, and restores res_xhigh_po's temperature coefficient on every
instance it finds there (`eldtick/netlist.py`), since ngspice drops it. A run that fails
the lock test, or whose V_REF is more than 1 % off, makes its bench exit non-zero. A
run from reset, from the ramp in `startup` or from the stall state ends once settled:
ngspice runs in its pipe mode, halts every 25 µs from 0.2 ms after release (in `stall`,
from the estimated slew's end), and the run ends at the first halt where the lock test
holds at each of the last five CLK edges, or at its full window
(doc/notes/ci-settled-stop.md). `ripple`, `ripple_centred` and `step` start their square
or code step at that halt. The lock test still decides each figure at the run's end. A
settled run whose deck, included files and stop match one that another bench of the
same build has run takes that run's data from build/runs (`runs_reused`). The lock and
reset benches run their full windows, and the lock bench alone ends a run whose VCTL
leaves the precharge by 0.12 V either way after
release and gives that runaway its figure, the mean frequency of its last whole CLK
cycles, so that a broken loop fails lock_typical (on the extraction the planted OTA
swap reaches the upper stop at 0.898 ms at tt and gives 244.5 kHz,
doc/notes/fault-runaway-loop.md). The benches' own checks
(`counter.miscounts`, `amp.sign_faults`, `vco.mono_faults`, `vco_top.headroom`,
`stall.bound`, `trim.code_response`) do the same unless signoff/pending lists them.

The sequencer's logic bench (benches/seq_tb.sv) runs in Icarus twice, on the RTL and on
the Yosys gates with the kit's Verilog models, against a reference counter. It checks
every state at mid-period, one phase high at a time, four VCO edges per CLK cycle, no
CLK pulse shorter than two VCO periods, and CLK low with every output known in reset.
Each of 16 releases and 16 resets falls at its own point of the VCO period. It also
checks that the core of the run's netlist has the pins the sequencer meets. A planted
logic fault (tests/faults/seq_q0_takes_q1.patch) makes the counter skip two states.

The flow (flow/config.mk) takes the sequencer and the CLK buffer through the stock
OpenROAD flow on sky130hd at the ss_n40C_1v60 and ff_n40C_1v95 corners, with a 5 %
derate and the 2.5 µs VCO period. The platform's power straps need a core of about
29 µm a side, so the die is 45 × 45 µm (2025 µm²) for 137.6 µm² of cells. The worst
slack is the fast corner's hold, 0.23 ns.

The error budget is in doc/budget.rst and the review findings with their tests in
doc/design_review.rst. Design failures met on the way are in doc/notes/.

## Use

The project needs the `signoff` command, ngspice, Yosys, Magic, Icarus Verilog, the
sky130A PDK under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow when
unset), and Python 3.11 with pip. The Python packages it imports (numpy, pytest and
gdstk) are listed in requirements.txt, and every make target that builds installs them
first through `make deps`, so a new machine needs no step of its own. The layout plot
needs the klayout module of $PYTHON_EXE. From a clean clone of commit c8109e5, in a new
`python3 -m venv` with an empty HOME, `make lock` installed them, drew the core and
locked at 100.035 kHz and 0.783 µW at tt in 12 minutes, with nothing else running; `make check` is what CI runs,
and its `.ci/run` on a clean clone with gdstk removed first passed (Results).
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

`make reset` and `make ripple-centred` run the recorded checks, about 45 and 12 minutes on
one and three cores on the extraction. Neither is part of CI.

`make model-checks` runs the model's recorded checks (Model). `make datasheet
DATASHEET_NAME="..."` writes doc/datasheet.md and its plots in doc/datasheet/ from the
recorded tables of a finished `make check` (build/signoff/eldtick and build/signoff/core)
and doc/model-checks.md; it simulates nothing, installs matplotlib from
doc/requirements.txt, and names the run as given.

`make gmid` writes the gm/ID tables used for sizing to build/gmid/.
