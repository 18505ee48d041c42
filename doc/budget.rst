Error budget
============

The locked frequency is F ≈ (IC/IR)/(2·R_REF·C_SW')·(1 − V_os/V_REF + δ/(R_REF·C_SW')),
where C_SW' holds the switch and wire capacitance on C_SW, V_os is the OTA offset plus
injection referred to V_H, and δ is the charge window's turn-off delay less its turn-on
delay. We split each row of the specification over these terms before sizing and then
put the block benches' figures beside the shares. TC and line add linearly, mismatch in
root sum of squares.

The box TC share of a term x(T) is (max x − min x)/(x(27 °C)·105 °C), taken at −20, 27
and 85 °C at each corner's process and supply, with x = C_SW'⁻¹, IC/IR, 1 − V_os/V_REF and
1 + δ/(R_REF·C_SW') at V_REF = 0.4 V and R_REF·C_SW' = 5 µs. A mismatch σ is given as a share
of F, so the offset's σ is σ(V_os)/V_REF.

.. list-table:: Shares and block figures
   :header-rows: 1

   * - Source
     - TC share (ppm/°C)
     - TC measured, tt / ss_cold / ff_hot (ppm/°C)
     - Line share (%/V)
     - Mismatch σ share (%)
     - Mismatch σ measured, tt (%)
     - Block figure (schematic)
   * - R_REF pair
     - 72
     - 39.9 / 57.1 / 62.3 [1]_
     -
     - 0.1
     - 0.052 [5]_
     - box TC of R at code 38, ``rref``
   * - trim switch on-resistance
     - 10
     - −0.01 / 0.31 / −0.27 at code 38, 0.70 / 1.12 / 0.44 at code 63 [4]_
     -
     -
     -
     - the six switches and their series copies are 1040 / 1120 / 1120 ppm of
       R_REF at code 38 and 1300 / 1400 / 1390 ppm at code 63, ``trimsw``
   * - C_SW parasitics
     - 5
     - 1.51 / 1.21 / 2.04 [2]_
     - 0.02
     - 0.1
     - 0.023 (plate alone 0.022) [3]_
     - settled C_SW' is 1.59 / 1.43 / 1.78 % above the plate, ``window``; V_H is
       1.5 to 1.9 % below IC·t/C_SW, ``csw``
   * - OTA offset and injection
     - 12
     - 1.9 / 2.2 / 1.8 [2]_
     - 0.15
     - 0.5
     - 0.48 (σ(V_os) = 1.92 mV) [3]_
     - systematic offset −0.05 / 0.11 / −0.18 mV, ``amp``
   * - mirror ratio IC/IR
     - 10
     - 0.05 / 0.06 / 0.05 [2]_
     - 0.05
     - 0.25
     - 0.190 [3]_
     - ratio within 0.005 % from 0.1 to 0.65 V, ``mirror``
   * - switch leakage at 85 °C
     - 2
     - 0.59 / 0.40 / 0.99 [2]_
     -
     -
     -
     - 6.3 / 4.8 / 9.3 pA out of IC and SW at 85 °C, ``window``
   * - charge window δ
     - 2
     - 0.02 / 0.06 / 0.03 [2]_
     - 0.02
     -
     -
     - δ = −0.10 / −0.15 / −0.04 ns at 27 °C, ``window``
   * - VCO pushing left by the loop
     -
     -
     - 0.02
     -
     -
     - ``vco`` push_per_v
   * - **total**
     - **113 (row 150)**
     - **44 / 61 / 67, linear sum of magnitudes, trim switches at code 38**
     - **0.26 (row 1.0)**
     - **0.58 (row 2.0)**
     - **0.52 RSS**
     -

.. [1] ``make blocks``, the ``rref`` bench.
.. [2] ``signoff sim signoff/eldtick.toml amp mirror window --corner tt,ss_cold,ff_hot``,
   the offset and IC/IR from ``amp`` and ``mirror``, C_SW', δ and leakage from ``window``.
.. [3] ``make mismatch`` on commit e067678, 30 fixed seeds at tt, figures in
   build/mismatch.txt.
.. [4] The ``trimsw`` bench through ``signoff sim`` at tt, ss_cold and ff_hot. At code 0
   the share is −0.85 / −0.57 / −1.05.
.. [5] The rref_code38 bench of ``make mismatch`` with the xhigh sections at w = 1.41 µm,
   30 fixed seeds at tt (doc/notes/rref-xhigh-mismatch.md); 0.170 % at w = 0.35 µm in [3]_.

The temperature figures are systematic. The kit's MIM capacitor has no temperature
coefficient, so C_SW' moves only through the switch devices on SW and IC. The earlier
9.0 / 15.1 / 4.9 ppm/°C came from the bench, not the capacitance. At the end of the ramp
0.5 to 2.3 mV still stood across the charge switch's on-resistance, and the read left that
charge out, which grows as the on-resistance rises with temperature. Read once the switch
has settled, C_SW' holds within its share, and ramps of 2 and 4 µs give the same settled
charge, so leakage plays no part in it. In the loop IC comes from a current source, so that
charge reaches C_SW all the same and the settled figure is the one that sets F.

The trim switches' share is the difference between the ladder's box TC with its nfet
switches and their series copies and with both shorted ideally. res_xhigh_po is left flat in both
runs, so the resistor TC cancels in the difference. The share grows with the number of
switches on and peaks at code 63. Leakage is read with the charge switch on, the others
off, and IC and V_H held at V_REF. The measured terms leave 83 ppm/°C of the 150 row at
the worst corner.

The OTA's random offset is still the largest mismatch term, now within its share. The
kit varies only the threshold, by 10.89 mV·µm for pfet_01v8_lvt against 3.36 mV·µm for
nfet_01v8 and 5.86 mV·µm for pfet_01v8. With the first sizes (pair 2 µm by 8 µm, sinks
0.5 µm by 20 µm, mirror 1 µm by 4 µm) the pair gave 3.85 mV of the offset, the sinks
1.54 mV and the output mirror 1.41 mV, each found by a 1 mV step on one gate at a time,
and σ was 4.98 mV. The pair at 5 µm by 20 µm, sinks of three 1 µm by 20 µm units in
series and the mirror at 1 µm by 16 µm bring it to 1.92 mV
(doc/notes/amp-offset-mismatch.md).

The kit gives every device we use a mismatch term, switched on with the rest by
MC_MM_SWITCH. res_xhigh_po and res_high_po vary their body sheet resistance with a
Pelgrom term (4.64 %·µm and 2.06 %·µm, over √(w·l)) and their heads by 6.3 %·µm over √w.
cap_mim_m3_1 varies its area capacitance by 0.47 %·µm over √(w·l), so C_SW's single plate
is the smallest term.

The trim adds up to ±0.53 % after trim, half the local step at the top codes
(1.06 % at code 63 in ``rref``). The ladder is R_REF = R_M·(1.2505 − 0.007952·c) with
R_M = 4.140 MΩ, ±25.05 % in steps of 0.794 to 0.797 % of R_M at every corner, because
each section ends in an always-on copy of its trim switch
(doc/notes/rref-trim-carry-steps.md). The wiring on SW and IC (37 fF on the extraction) charges with C_SW, so
C_SW is drawn 2.1 % smaller and code 38 locks near 100 kHz at tt on the extraction
(doc/notes/csw-extracted-wiring.md). The ideal F = 1/(2·R_REF·C_SW) with the plate alone
therefore points at lower codes than the loop needs: 32.7 (tt), 58.0 (ss_cold) and
below 0 (ff_hot) in ``rref``, against 38, 61 and 4 found by the ``trim`` bench on the
extraction in the ``.ci/run`` of commit e067678. The measured codes leave 2 codes at the
top at ss_cold and 4 at the bottom at ff_hot.

Power follows the plan's table of 390 nA, with the measured block currents in the
README's results.
