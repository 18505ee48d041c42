# Range crossings

The specification's three corners pair slow devices with slow passives at low supply and cold (ss_cold), and fast devices with fast passives at high supply and hot (ff_hot). The supply, temperature, device and passive ranges can also meet in other ways, and the specification asks for each block's shortest bench at those crossings before the corners count as closed. Slow and cold is ss_cold itself. The other crossings are listed below.

| Corner | Devices | VDD (V) | Temperature (°C) | res and cap | Crossing |
|---|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low | fast and hot at low supply |
| ff_passives_high | ff | 1.8 | 27 | high | passives against transistors |
| ss_passives_low | ss | 1.8 | 27 | low | passives against transistors |

These corners live in crossings/eldtick.toml. It is kept out of signoff/ because CI runs every configuration there whole, and it does not include signoff/eldtick.limits.toml because included corners add up. Its rows are stretch rows, so they print what the neighbouring blocks need and gate nothing.

## Running

`make crossings-blocks` runs the mirror, rref, csw, amp and vco benches at the three corners on three cores (about 8 minutes) and writes build/crossings/blocks.txt. `make crossings` adds the trim search, one corner at a time because every search already runs three locks side by side, and writes build/crossings.txt. signoff's summary line stops after about thirty figures, so both files list every figure again from the run logs.

## Runs

| Run | Command | Bench versions |
|---|---|---|
| A | `signoff sim crossings/eldtick.toml mirror rref csw amp vco --corner ff_hot_1v62,ff_passives_high,ss_passives_low -j 3 --out build/h3/blocks` | every bench as of 04:10:35 UTC |
| B | `make crossings-blocks CROSSINGS_OUT=build/h3/make` | amp.sp 04:28:52, vco.sp 04:26:15, mirror.sp 04:28:52, the others as in A |
| C | `signoff sim build/h3/scratch/taps.toml taps --corner ff_hot_1v62,ff_passives_high,ss_passives_low -j 2 --out build/h3/scratch/taps_run` | scratch copy of mirror.sp sweeping TAIL and RAIL from 0.4 to 1.3 V |
| D | `signoff sim signoff/eldtick.toml csw amp --corner tt,ss_cold,ff_hot -j 3 --out build/h3/ref` | csw.sp as in A (amp.sp of 04:22:22 failed on `option temp` and is not used) |

The mirror, rref, csw and vco figures that A and B share came out identical, apart from CPU time. The amp's wider sweep in B moved its output range by less than 7 mV and its gain by less than 0.2 dB. Run E is the trim search at the three crossings, `signoff sim crossings/eldtick.toml trim --corner ff_hot_1v62,ff_passives_high,ss_passives_low -j 3` on commit 60ccceb.

## Block figures

| Block | Figure | ff_hot_1v62 | ff_passives_high | ss_passives_low | Run |
|---|---|---|---|---|---|
| mirror | IREF pin (V) | 0.704 | 0.775 | 0.711 | A |
| mirror | IC/IR change from 0.1 to 0.65 V (%) | 0.006 | 0.004 | 0.007 | A |
| mirror | IC compliance, 1 % of IC (V) | 1.13 | 1.23 | 1.17 | B |
| mirror | TAIL tap change over 0.9 to 1.3 V (%) | 19.3 | 0.24 | 0.13 | A |
| rref | R at code 0 / 38 / 63 (MΩ) | 4.56 / 3.46 / 2.74 | 6.07 / 4.61 / 3.64 | 4.29 / 3.26 / 2.58 | A |
| rref | C_SW (pF) | 1.100 | 1.399 | 1.100 | A |
| rref | code_needed | 0.56 | 63 | 0 | A |
| rref | spare_top_pct / spare_bottom_pct | 39.7 / 0.34 | −1.94 / 69.8 | 43.3 / −5.71 | A |
| rref | largest step (%), box TC at code 38 (ppm/°C) | 1.05, 63.6 | 1.05, 43.1 | 1.05, 49.0 | A |
| csw | V_H against IC·t/C_SW | 0.981 | 0.985 | 0.981 | A |
| csw | break-before-make, charge to dump (ns) | 0.04 | 0.05 | 0.06 | A |
| amp | gain at 0.4 V (dB), Gm (nS) | 62.5, 68.7 | 61.8, 74.0 | 62.0, 75.1 | A |
| amp | offset at 0.25 / 0.4 / 0.6 V (mV) | −0.070 / −0.068 / −0.068 | −0.058 / −0.058 / −0.058 | −0.041 / −0.041 / −0.041 | A |
| amp | output range (V) | 0.25 to 1.39 | 0.22 to 1.58 | 0.22 to 1.59 | A |
| amp | sign faults from VSS to VDD | 0 | 0 | 0 | B |
| amp | precharge (V), settling (µs) | 0.729, 109 | 0.847, 140 | 0.922, 121 | A |
| vco | floor / top (kHz) | 154 / 2557 | 191 / 2591 | 147 / 1207 | A |
| vco | falls of F(VCTL) | 0 | 0 | 0 | A |
| vco | VCTL for 400 kHz (V), K_F (/V) | 0.729, 7.58 | 0.840, 7.25 | 0.990, 7.37 | A |
| vco | push at fixed VCTL (/V) | 0.033 | 0.048 | 0.064 | A |
| vco | CKV edges / CLK cycles counted | 24 / 6 | 24 / 6 | 24 / 5 | A |

Every mirror tap, amp branch and VCO branch carries current near its value at the main corners, and no node sits on a rail. The csw gate drives overshoot VDD by up to 110 mV at the peak, as they do at tt, ss_cold and ff_hot (run D).

## Findings

**Trim range.** Both passives-against-transistors crossings fall outside the ladder, as the Trim budget expects. Run E trims ff_passives_high to 96.138 kHz at code 63 (−3.86 %) and ss_passives_low to 103.30 kHz at code 0 (+3.30 %), against the budget's −3.3 % and +3.5 %. The ladder spans 1.667:1 and the two crossings need about 1.80:1. At ff_hot_1v62 the ladder still reaches, with 99.682 kHz at code 3 (0.32 %). Every run of the three searches passed the lock test, and F followed 1/R_REF across the codes tried (`code_response` 0.997 to 0.998).

**Precharge above lock at ff_passives_high.** The replica tracks the devices and not the passives. With res and cap high the loop locks at a low VCTL, while the precharge is 0.847 V, so after release the loop approaches lock from the fast side, against the architecture's "below lock at every corner". Run E shows that this is harmless: the first cycle after release at code 38 is 42 % fast, and the loop locks at 76.10 kHz within the bench's 0.6 ms settling time. The OTA keeps its sign over the whole V_H range (0 sign faults).

**CLK cycle count at ss_passives_low.** The vco bench printed edges_per_clkq = 4.8 (24 CKV edges, 5 CLK cycles). The window from the first to the last CLK rise is 59.98 µs, which is 6 cycles at the measured 400.1 kHz, and the deck's last transient, rerun alone at the same VCTL with its waveforms written out (ngspice on a copy in build/h3/scratch/vco), counted 4 CKV rises in each of 6 cycles. The bench compares sample times with the interpolated time of the last CLK rise, so that rise falls outside the window whenever its first sample above 0.9 V comes after the crossing. The counter is correct. The bench's counting window now starts and ends half a CKV period before the first and last CLK rise, so each CLK rise and the CKV rise that clocks it fall on the same side of its ends; it has not been rerun at this crossing.

**Mirror taps at 1.62 V and 85 °C.** The TAIL tap changed by 19.3 % and the RAIL tap by 6.0 % over the bench's sweeps, because the tail and rail trunk's split node sits at 1.387 V and the leaves lose saturation above about 1.1 V. Run C shows both taps within 0.5 % from 0.4 to 1.1 V. The amp's tail node sits at 0.56 V there and the VCO's rail at 0.85 V, so the block works. The TAIL sweep now runs from 0.5 to 1.0 V, which covers the tail node from ff_hot (0.56 V) to ss_cold (0.95 V); it has not been rerun at this crossing.

## On the extraction

crossings/eldtick.toml has the core's layout key, so its benches on `core` run on the
drawn core, and it has the skewed processes sf and fs at 27 °C and 1.8 V. The trim search
there settles for 0.9 ms from release instead of the rows' 0.5 ms, because the precharge
follows the process corner but not the skew or the passives: at sf the first cycle after
release at code 38 is 23 % slow, and with 0.5 ms that run ended 0.0154 % per five cycles
from settled against the 0.01 % of the lock test (trim through `signoff sim` at sf on
commit e067678, no figure).

| Crossing | Code | F (kHz) | Error (%) | Pull-in at code 38 (%) | VCO top (kHz, times 400 kHz) |
|---|---|---|---|---|---|
| ff_hot_1v62 | 4 | 100.08 | 0.080 | +10.3 | |
| ff_passives_high | 63 | 96.501 | −3.50 | +88.6 | |
| ss_passives_low | 0 | 102.92 | +2.92 | −45.1 | |
| sf | 38 | 100.06 | +0.056 | −22.7 | 510, 1.28 |
| fs | 38 | 99.948 | −0.052 | −7.5 | 3756, 9.39 |

The trim figures are `signoff sim crossings/eldtick.toml trim --corner` at each crossing
on commit 19e621e, the VCO tops `vco_top` in the same configuration on commit e067678.
Every run passed the lock test and F followed 1/R_REF across the codes tried
(`code_response` 0.990 to 0.993). The passives crossings still fall outside the ladder,
now by −3.50 and +2.92 % against −3.86 and +3.30 % on the schematic. The block benches
of runs A and B have not been run again.
