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
just below the lock voltage.

## Results

All figures are schematic simulations, because the core is not drawn yet.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| lock_typical (kHz, code 38) | 95 to 105, tt | 99.97 | | | met |
| trimmed_frequency (%, 27 °C, 1.8 V) | ≤ 1 | 0.029 (code 38) | 0.035 (code 60) | 0.31 (code 3) | met |
| iref_rejection (%) | ≤ 0.5 | 0.024 | 0.025 | 5.26 | open |
| line_sensitivity (%/V) | ≤ 1 | 0.078 | 0.111 | 0.053 | met |
| tc_box (ppm/°C) | ≤ 150 | 86.9 | 8900 | 301 | open |
| tc_box_stretch (ppm/°C) | ≤ 60, tt | 86.9 | | | stretch, missed |
| supply_square (%) | ≤ 0.2 | 0.045 | 0.037 | 0.77 | open |
| startup (ms) | ≤ 2 | 0.457 | no lock | 1.22 | open |
| power (µW) | ≤ 1.5, tt | 0.743 | | | met |
| power_budget (µW) | ≤ 0.76, tt | 0.743 | | | stretch, met |
| step_overshoot (%) | ≤ 20 | 0.04 | 0.03 | 533 | open |
| untrimmed_sigma, phase_margin, model_agreement | | | | | model not built |
| logic_bench, logic_reset, flow_slack, flow_violations | | | | | not built |

Figures are from `make check` on commit 2d9734e (the `signoff run` of every bench at
every corner, schematic), except supply_square at ss_cold, which that run cut one cycle
short and which comes from `signoff sim signoff/eldtick.toml ripple --corner ss_cold`
after the run was made longer, and startup at ss_cold, which the startup bench now
refuses as no lock (VCTL still falling 79 mV over the last five cycles). The open rows and the reason for each are in
`signoff/pending`. Most ff_hot misses come from the sequencer miscounting the VCO's
edges in simulation at 85 °C, and the ss_cold start-up from V_H overshooting the OTA's
input range. The power at tt splits into 328 nA for the mirror (I_REF and its copies,
which feed the other blocks), 43 nA for the VCO, 18 nA for the sequencer, 10 nA for
the CLK buffer, 9 nA for the switch drivers and 4 nA for the OTA's output branch
(`power` bench).

Block benches at tt, ss_cold and ff_hot, from `make blocks` on this tree (recorded in
doc/block-benches.txt):

| Block | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| mirror | IREF pin (V) | 0.744 | 0.449 | 1.053 |
| mirror | IC/IR change from 0.1 to 0.65 V (%) | 0.004 | 0.004 | 0.005 |
| rref | R at code 0 / 38 / 63 (MΩ) | 5.17 / 3.93 / 3.11 | 5.77 / 4.38 / 3.47 | 4.56 / 3.46 / 2.74 |
| rref | box TC of R at code 38 (ppm/°C) | 40.9 | 56.9 | 63.3 |
| csw | V_H against IC·t/C_SW | 0.983 | 0.985 | 0.981 |
| amp | DC gain (dB) / Gm (nS) | 61.9 / 74.6 | 60.6 / 79.3 | 62.8 / 69.0 |
| vco | floor / top (kHz) | 182 / 1947 | 125 / 850 | 153 / 2649 |
| vco | K_F near 400 kHz (/V), push (/V) | 7.1, 0.056 | 7.5, 0.085 | 7.7, 0.032 |

By the ideal F = 1/(2·R_REF·C_SW), the ladder leaves 3.0 % of range beyond code 63 at
ss_cold and 0.3 % beyond code 0 at ff_hot. The measured trim codes (60 and 3) sit
inside both ends.

The cost of a whole-loop transient at lock is 430 CPU-seconds per simulated ms at tt
(`cpu_s_per_ms` of the lock bench in the same `make check` run). That is far
above the 30 we planned, because the kit's flip-flops only count the VCO's edges
correctly under Gear integration with trtol = 0.2 and a 20 ns maximum step (see
doc/notes/seq-gear-trtol.md). The benches therefore start from the operating point in
reset with V_REF and V_H preset to I_REF·R(code) and VCTL preset from the VCO's curve,
and release reset 50 ns later. Only the lock and startup benches run the 10 µs supply
ramp, the 0.3 ms reset and the precharge.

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
| csw | spice/csw.spice | benches/csw.sp |
| amp | spice/amp.spice | benches/amp.sp |
| vco | spice/vco.spice | benches/vco.sp |
| core | spice/core.spice, the five blocks | |
| seq | rtl/seq.sv, synthesised by Yosys onto sky130_fd_sc_hd | |
| eldtick | spice/eldtick.spice: core, seq and the CLK buffer | benches/loop.sp through `eldtick.benches` |

The whole-loop benches (lock, power, iref, trim, tc, line, ripple, startup, step) are
command benches in `eldtick/benches.py`. Each builds its deck from benches/loop.sp and
the netlist that signoff gives the run, and restores res_xhigh_po's temperature
coefficient on every instance it finds there (`eldtick/netlist.py`), since ngspice
drops it. The error budget is in doc/budget.rst and the review findings with their
tests in doc/design_review.rst. Design failures met on the way are in doc/notes/.

## Use

The project needs the `signoff` command, ngspice, Yosys, the sky130A PDK under
$PDK_ROOT, and Python 3.11 with numpy and pytest (`python3 -m pip install numpy pytest`).
Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the open list in `signoff/pending`.

```
make lock     # the whole circuit locking at tt: frequency, drift, CPU cost, then power
make check    # unit tests, signoff run on every bench at every corner, open items (what CI runs)
```

`make blocks` runs the five block benches at the three corners and writes their
figures to build/blocks.txt. `signoff run` skips them, because no row of the
specification uses them.

`make gmid` writes the gm/ID tables used for sizing to build/gmid/.
