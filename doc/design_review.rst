Design review
=============

The plan was read by reviewers who had no part in it, in three rounds before any
circuit existed and once more on the first cut. Each row below is a case they could
show, what we changed, and the bench or run that now covers it. Bench names are the
``[[bench]]`` entries of ``signoff/eldtick.toml``; a row whose run is not built yet is
listed in ``signoff/pending``.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Start-up slews VCTL from VSS through the VCO's dead band, where K_F is near
       zero, so lock takes 1 to 2.5 ms.
     - blocks startup
     - In reset the OTA is cut off C_OUT and VCTL is precharged by a replica of the
       VCO's control device.
     - ``startup`` at every corner, no preset, printing VCTL at release and at lock
   * - 2
     - A rail-to-rail starved ring pushes 0.55 to 0.9 /V with VDD, which leaves 0.3
       to 0.7 % in the mean after the 50 mV square.
     - blocks supply_square
     - Ring on a local rail referred to VSS; budget 0.15 /V at fixed VCTL.
     - ``vco`` prints push_per_v at every corner; ``ripple`` at every corner
   * - 3
     - The trim analysis left out the poly CD term of res_high_po, which cuts the
       corner spread of R·C to 1.61:1.
     - blocks trimmed_frequency as planned
     - res_high_po at w = 0.35 µm, corners centred in the ladder.
     - ``rref`` prints R at codes 0, 1, 38, 62, 63 and the spare range; ``trim``
   * - 4
     - No six-bit linear ladder keeps 0.8 % local steps over the span the corners
       need.
     - conflict in the specification
     - The step is read as 0.8 % of the mid-code value (superseded by 12).
     - ``rref`` prints the largest local step; ``trim`` prints the residual
   * - 5
     - Sequencer, CLK and switch drivers need about 40 nA, not 20, at 400 kHz.
     - power_budget margin
     - Budget rebuilt from the typical Liberty, minimum CLK buffer.
     - ``power`` prints the total and the current of each block, read through 0 V
       sources that the bench puts in the supply of each instance
   * - 6
     - A 0.7 % σ mirror ratio drifts with temperature and takes a 3σ part past
       150 ppm/°C, and tc_box runs without mismatch.
     - risks tc_box in silicon
     - Mirror sized for σ(IC/IR) ≤ 0.25 %, 3σ drift carried in the TC budget.
     - ``make model-checks``: the model's box TC of each of the 30 draws at tt from
       parameters measured at −20, 27 and 85 °C, mean 42.2 and largest 48.5 ppm/°C
       (doc/model-checks.md, commit 5878dbe)
   * - 7
     - CLK from the counter's upper bit is high in reset and gives a runt pulse at
       release.
     - glitches the SoC clock
     - CLK from q0, low in reset.
     - ``seq`` (benches/seq_tb.sv in Icarus, RTL and gates): CLK low and every output
       known in reset, no CLK pulse under two VCO periods, 16 releases across the VCO
       period; logic_bench and logic_reset; the planted q0 fault fails logic_bench
   * - 8
     - In a mid-run reset the OTA keeps integrating while C_H droops, so VCTL rails
       and the relock is unbounded.
     - breaks reset
     - Every reset cuts the OTA off C_OUT and precharges VCTL.
     - ``reset`` at ff_hot through ``make reset``: RST_N low for 5 ms after a lock,
       then the time back within 1 % and the lowest VCTL in reset (README, Recorded
       checks)
   * - 9
     - An exhaustive trim search locks 64 codes per corner.
     - CI time
     - Lock the default code, predict from R(code), confirm with the neighbours.
     - ``trim`` and ``tc`` print the codes tried and CPU seconds
   * - 10
     - res_xhigh_po's TC was restored only in the temperature sweep, so every other
       bench away from 27 °C ran with R_REF about 2 % off.
     - every absolute figure at ss_cold and ff_hot
     - One helper (``eldtick/netlist.py``) finds every xhigh body in the netlist of
       the run and alters its TC; every command bench uses it.
     - ``rref`` prints tc_ppm at every corner (about +430 ppm/°C if the restore is missed)
   * - 11
     - RST_N rises before the bias is up, so VCTL is still near VSS at release and
       the dead band adds about 1.2 ms.
     - blocks startup
     - The replica takes the IC branch in reset; RST_N stays low 0.3 ms after VDD
       is in range, counted within the 2 ms.
     - ``startup`` (0.3 ms reset model) and ``amp`` (precharge settling)
   * - 12
     - The ladder R_D·(1 + 0.0079·(38 − c)) is only ±23.7 % and leaves a 3σ part
       outside 1 % at the slow and fast ends.
     - blocks trimmed_frequency with mismatch
     - R_REF = R_M·(1.25 − 0.00794·c), R_M = 1.051·R_D.
     - ``rref`` prints the spare range; ``make model-checks`` trims a part 3σ slow and
       fast at ss_cold and ff_hot to within 0.37 % (doc/model-checks.md, commit 5878dbe)

First cut
---------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The amp's FOLD port was used nowhere, so the fold sinks were off.
     - no amplifier
     - Fold bias wired to its port.
     - ``amp`` prints every branch current
   * - 14
     - The replica diode sat on a local node, so reset precharged VCTL to −0.1 V.
     - breaks startup
     - One node name.
     - ``amp`` prints the precharge voltage and settling time
   * - 15
     - The VCO's rail reference had no diode, so VL followed VDD.
     - breaks line and supply_square
     - A real diode stack, VL referred to VSS.
     - ``vco`` prints VL and push_per_v at every corner
   * - 16
     - The loop did not lock: the VCO floor was seven times too fast and the counter
       miscounted ringing CKV edges.
     - blocks lock_typical
     - VCO redesigned open loop first (three-stage ring, floor 125 to 182 kHz, top
       850 kHz and up). The miscount was numerical: the loop runs Gear with
       trtol = 0.2 and a 20 ns maximum step, and the counter is checked on the VCO's
       own CKV.
     - ``vco`` (F(VCTL), edge count against the counter) and ``lock``
   * - 17
     - The lock post read lock.dat from the project's root and found nothing.
     - lock_typical can't be judged
     - Whole-loop benches are command benches that work in their run folder.
     - ``lock`` through ``signoff run``; it also prints ``ckv_per_clk``, which is 4
       only when the sequencer counts every VCO edge
   * - 18
     - The IREF pin's 0.15 V floor at ss_cold was not shown.
     - IREF compliance
     - Mirror resized.
     - ``mirror`` prints pin_v at every corner
   * - 19
     - nfet and pfet at w = 0.42 µm, l = 20 µm abort every ss run.
     - every ss_cold row
     - w ≥ 0.5 µm at l = 20 µm.
     - every bench at ss_cold
   * - 20
     - The first cut cost 390 CPU-s for 0.6 ms.
     - CI time
     - Measured again at a true lock.
     - ``lock`` prints cpu_s_per_ms; README notes
   * - 21
     - All start-up charge comes from I_REF, so bias and precharge take 0.3 ms at
       ss_cold, not 0.1 ms.
     - startup at ss_cold
     - RST_N low for at least 0.3 ms after VDD is in range.
     - ``startup`` at every corner, printing VCTL at release
   * - 22
     - Slow devices with fast passives need 1.36·R_D against 1.314·R_D at code 0
       and trim to +3.5 %; with the other crossing the two need 1.78:1.
     - a crossing misses
     - Both crossings listed with the plan's figures (−3.3 % at code 63 for fast
       devices with slow passives, +3.5 % at code 0 for the reverse).
     - crossing runs before the corners close (pending)
   * - 23
     - A reset route from IC to the replica switched at the amp hangs its wire on IC
       in every charge window, and the replica node drifts after release.
     - trim spare and tc_box margin
     - The steering switch sits at the mirror's IC output; the replica keeps a
       2 nA tap after release.
     - ``mirror`` (steering), ``csw`` (IC node load), ``amp`` (replica node after
       release)

Locked first cut
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The kit's flops change state with no clock edge when ngspice steps long. The
       setting that counted at tt (Gear, trtol 0.2, 20 ns step) miscounted 2 of 18
       CLK cycles at ff_hot with 90 nA, at 320 CPU-s per simulated ms.
     - iref, supply_square and step at ff_hot read miscounts
     - Whole-loop runs use the synthesised gates in XSPICE behind bridges at VDD/2,
       with delays from the hd Liberty nearest the corner.
     - ``counter`` at every corner (the VCO's CKV, 0.05 ns step, miscounts, CLK low in
       reset, shortest pulse, phase gaps); the lock test of every loop run counts
       four CKV edges in each of its ten cycles; ``power`` keeps the transistor
       sequencer at tt
   * - 25
     - Figures were printed from runs that had not locked. tc at ss_cold gave
       8900 ppm/°C from runs started at a typed VCTL preset and still falling.
     - every loop figure away from 27 °C
     - Every run starts from the operating point in reset, so VCTL starts at the
       precharge, and no VCTL table is typed in. A figure is taken only after the
       lock test (last five cycles within 0.01 % of the five before).
     - every loop bench prints each run's pull-in and drift and exits non-zero on a
       run that fails the lock test
   * - 26
     - A preset start can't tell a lock from a held VCTL, so a loop that does
       nothing could meet trimmed_frequency.
     - trimmed_frequency
     - Fix of 25. The trim search also checks that F follows 1/R_REF across the
       codes it tries.
     - ``trim`` prints ``code_response``; the held-open run is recorded in
       doc/notes/trim-dead-loop.md
   * - 27
     - Starts from the supply ramp land on a false solution of res_xhigh_po's body
       (V_REF at 2.29 V at ss_cold), and the OTA then runs VCTL to VSS.
     - decides startup at ss_cold
     - Every run pins V_REF at its start (0 V in a ramp start, I_REF·R(code) from
       reset) and checks it after release.
     - every loop bench prints ``vref_error_pct`` and fails beyond 1 %; ``amp``
       prints ``sign_faults`` over V_H from VSS to the IC compliance; ``stall``
   * - 28
     - tc at tt was printed as 86.9 ppm/°C against R_REF's own 40.9, from runs not
       shown locked.
     - steers the TC design
     - tc only from locked runs; each budget share's TC measured at block level.
     - ``tc`` at every corner; measured TC column in doc/budget.rst
   * - 29
     - CI took 46 minutes with two corners failing early.
     - CI time
     - Event-driven sequencer; CI budgeted from the measured cost.
     - README: CPU-s per simulated ms at tt and the CI time
   * - 30
     - The crossings planned missed three of the specification's (fast and hot at
       low supply, and both passives-against-transistors cases).
     - a requirement left undone
     - Block benches and one trim search at those crossings, in a configuration of
       their own outside signoff/.
     - ``make crossings``, doc/crossings.md
   * - 31
     - A start with VCTL at VSS and RST_N high has no precharge, so the OTA slews
       C_OUT from VSS, which alone takes about 1.8 ms at ss_cold. A 2 ms bound on it
       fails a sound circuit.
     - a bench that fails a sound circuit
     - The stall start must lock within its own slew time plus 1 ms; the 2 ms bound
       stays with the startup row.
     - ``stall`` at every corner prints ``lock_ms``, ``bound_ms`` and ``margin_ms``

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 32
     - Once the core's layout key is set, signoff hands every bench one flat
       extracted ``core``, with devices renumbered and nets named x1_n. Benches that
       look a block up in the run's netlist (R(code), C_SW, the power split, the xhigh
       TC restore) stop, and Magic names the 0.35 µm xhigh body
       sky130_fd_pr__res_xhigh_po_0p35.
     - every extracted row fails
     - R(code), C_SW, C_OUT and the counter's loads come from decks that include the
       block files; the power split runs on the schematic beside the extracted total;
       the restore also matches the _0p35 cell (its body is instance x0 in the kit's
       combined models); the ring node is found by its label.
     - each command bench through ``signoff sim`` on the output of ``signoff
       extract signoff/core.toml``; unit tests in tests/test_netlist.py and
       tests/test_loop.py
   * - 33
     - With the layout key set, the simulated netlist comes from the GDS. A fault
       patched into spice/ alone changes nothing that is simulated, and under a layout
       fault only nets labelled in the top cell keep their names.
     - faults can't be caught
     - layout/core.py reads the block files, so a patch to spice/ reaches the GDS
       when the fault's build remakes both (``make netlist gds``); VREF, VH, VCTL, SW
       and the ring node xvco_a1 are labelled in the core's top cell beside the ports
     - the layout fault (tests/faults/layout_last_join.patch) caught by LVS in
       ``signoff run signoff/core.toml``
   * - 34
     - The model's benches may list only ``core``, and block decks without their wire
       loads leave about 13 fF out of C_SW', so the model would lock about 1 % above
       the extracted transistors against the 0.3 % row.
     - model_agreement misses from a bookkeeping gap
     - ``model``, ``loop`` and ``spread`` list ``core`` and measure every parameter on
       the run's netlist, the extraction: G_m, V_os and IC by DC, IC/C_SW' and δ from
       the held V_H of forced cycles about the lock, C_SW' and C_OUT from the MIM units
       plus the extracted wiring on SW, IC and VCTL
     - ``model`` at three corners against a transistor lock from reset in the same
       bench: 0.011, 0.033 and 0.011 % (``signoff run`` in the ``.ci/run`` of commit
       988b7df, README, Model)

Drawn core, second review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 35
     - The drawn ring was 3.3 to 3.6 times slower than the schematic one, because
       each ring node carried 11 to 14 fF of channel wiring. The extracted loop could
       not reach its frequency at ss_cold.
     - blocks every extracted row at ss_cold
     - the ring, its buffers, the level shifter and the CKV buffer drawn as one group
       in shared tap rings, local nets on li1 and met1 (a1, a2, a3 at 3.83, 2.38 and
       2.04 fF); the ring's pull-downs and the a1 buffer's NMOS lvt, with a 50 fF
       bypass on FLOOR; the replica set again on the extraction; C_SW re-centred for
       the SW and IC wiring. The rows are now judged on the extraction. The top is
       1.77 times the need at ss_cold but 1.28 at sf, which stays open with its tries
     - ``vco_top`` on the extraction at three corners (``make blocks``) and at sf and
       fs (``signoff sim crossings/eldtick.toml``: 510 and 3756 kHz), its headroom
       check in ``signoff/pending``; the trim search at sf and fs on the extraction
       (code 38, +0.056 and −0.052 %, commit 19e621e);
       doc/notes/layout-ring-load.md, doc/notes/amp-replica-extracted.md,
       doc/notes/csw-extracted-wiring.md
   * - 36
     - The lock bench ended a runaway run with an error, so the planted OTA swap gave
       no figure and was not caught.
     - the faults check fails
     - a lock run whose VCTL leaves the precharge by 0.12 V either way after release
       ends and gives the mean frequency of its last whole cycles; the bench exits 0
       and lock_typical fails
     - the planted OTA swap in ``signoff run signoff/eldtick.toml`` on the
       extraction (``.ci/run`` of commit e067678: stop at 0.898 ms, 244.53 kHz,
       caught); doc/notes/fault-runaway-loop.md
   * - 37
     - ``make lock`` and ``make check`` failed on a new machine without gdstk.
     - a new user can't run the IP
     - requirements.txt, installed by ``make deps``, a prerequisite of ``all``;
       .ci/run keeps no pip step of its own
     - ``.ci/run`` on a clean clone with gdstk removed first
   * - 38
     - The OTA's offset σ is 4.98 mV against its 2 mV share, so a 3σ part can't be
       trimmed in at the slow and fast corners.
     - yield
     - the input pair at 5 µm by 20 µm, the sinks and fold bias as three 1 µm by
       20 µm units in series, the output mirror at l = 16 µm: σ(V_os) 1.92 mV at tt
       over the 30 seeds. The pair adds about 90 fF to V_H (27 % of C_H with the rest)
     - ``make mismatch`` on commit e067678 (offset_sigma 1.92 mV, met);
       doc/notes/amp-offset-mismatch.md
   * - 39
     - The counter bench drives the sequencer with CKV edges typed in from a vco run.
     - a stale stimulus hides a miscount
     - The bench runs the vco block at the corner, with VCTL near 400 kHz, and
       places the fine steps around the CKV edges as they come.
     - ``counter``, which prints the CKV frequency and fails on a CKV edge outside
       the fine steps
   * - 40
     - Giving every loop bench's runaway a figure would let the shift rows compare
       stops, and a stop at the top alone misses a run that slides down.
     - a broken loop could pass the shift rows
     - only the lock bench stops, and in both directions
     - on the extraction the planted OTA swap runs up at tt and is caught at the upper
       stop; on the drawn core before the replica was set again it slid down at every
       corner and was caught at the lower one (``signoff sim`` of the lock bench,
       doc/notes/fault-runaway-loop.md)
   * - 41
     - The crossings configuration had no layout key and no sf or fs corner.
     - the slow-NMOS process passes unseen
     - sf and fs added to crossings/eldtick.toml, with the core's layout key, so its
       benches on the core run on the extraction
     - ``vco_top`` and ``trim`` through ``signoff sim crossings/eldtick.toml`` at
       every crossing on the extraction (doc/crossings.md, On the extraction)
   * - 42
     - ``mono_faults`` was only printed, so a faster ring could bring back the dead
       band and CI stay green.
     - a ring that breaks monotonicity lands green
     - ``vco.mono_faults`` fails the vco bench through benches/zero_figure.py when not
       0, in ``make blocks`` and ``make crossings``
     - ``vco`` at every corner
   * - 43
     - Forcing VCTL to VDD measures a top the loop never reaches.
     - a ring with no usable headroom passes
     - ``vco_top`` forces VCTL to VDD − 0.3 V
     - ``vco_top``
   * - 44
     - The extracted lock took 30 minutes under CI's load while the models
       configuration's lock bench had the default 30.
     - a time-out fails lock_typical
     - ``minutes = 60`` on every loop bench of signoff/eldtick.toml, six of them at a
       time in ``make check``, and shorter windows from the measured settling
       (doc/notes/ci-loop-bench-time.md)
     - ``.ci/run`` of commits e067678 and 083b57e on a clean clone (67.8 and
       74.1 minutes, within the 75 aimed at)

Trim ladder
-----------

This case came from our own runs after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - –
     - A set trim bit left its switch's 620 Ω in series, so carries stepped up to
       0.87 % of the mid-code value and the span reached only ±24.94 %.
     - trim misses its limits
     - an always-on switch copy ending each section
     - ``trim_step``, ``trim_span``

CI time
-------

This case came from the project's CI after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - –
     - Every loop run from reset simulated a fixed 0.70 ms, though settled by 0.25 to
       0.53 ms, so CI passed its 7200 s.
     - a change can't land
     - runs end once settled; benches share identical runs
       (doc/notes/ci-settled-stop.md)
     - ``.ci/run`` of commit 32a904f
