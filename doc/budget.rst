Error budget
============

The locked frequency is F ≈ (IC/IR)/(2·R_REF·C_SW')·(1 − V_os/V_REF + δ/(R_REF·C_SW')),
where C_SW' holds the switch and wire capacitance on C_SW, V_os is the OTA offset plus
injection referred to V_H, and δ is the charge window's turn-off delay less its turn-on
delay. We split each row of the specification over these terms before sizing and then
put the block benches' figures beside the shares. TC and line add linearly, mismatch in
root sum of squares.

.. list-table:: Shares and block figures
   :header-rows: 1

   * - Source
     - TC share (ppm/°C)
     - Line share (%/V)
     - Mismatch σ (%)
     - Block figure (schematic)
   * - R_REF pair
     - 72
     -
     - 0.1
     - box TC of R at code 38: 40.9 (tt), 56.9 (ss_cold), 63.3 (ff_hot), ``rref``
   * - trim switch on-resistance
     - 10
     -
     -
     - six nfet w = 2 µm switches, about 0.04 % of R_REF
   * - C_SW parasitics
     - 5
     - 0.02
     - 0.1
     - V_H is 1.5 to 1.9 % below IC·t/C_SW at all corners, ``csw``; the share
       assumed 1 %, and the systematic part is trimmed out
   * - OTA offset and injection
     - 12
     - 0.15
     - 0.5
     - systematic offset under 0.07 mV, ``amp``; random offset not run yet
   * - mirror ratio IC/IR
     - 10
     - 0.05
     - 0.25
     - ratio within 0.005 % from 0.1 to 0.65 V; σ 0.18 % (tt) and 0.23 %
       (ss_cold) over 30 seeds, ``mirror``
   * - switch leakage at 85 °C
     - 2
     -
     -
     - not run separately
   * - charge window δ
     - 2
     - 0.02
     -
     - interlocked drivers, gaps of 0.01 to 0.8 ns, ``csw``
   * - VCO pushing left by the loop
     -
     - 0.02
     -
     - ``vco`` push_per_v
   * - **total**
     - **113 (row 150)**
     - **0.26 (row 1.0)**
     - **0.58 (row 2.0)**
     -

The trim adds up to ±0.53 % after trim, half the local step at the top codes
(1.04 % at code 63 in ``rref``). The ladder is R_REF = R_M·(1.25 − 0.00794·c) with
R_M = 4.137 MΩ, scaled so that code 38 locks at 100 kHz at tt. The C_SW parasitics
above lower F by about 1.7 % at every corner, so the ideal F = 1/(2·R_REF·C_SW) points
at lower codes than the loop needs: 35.3 (tt), 60.1 (ss_cold) and 0.6 (ff_hot) in
``rref``, against 38, 60 and 3 found by the ``trim`` bench of the ``make check`` run
recorded in the README. The measured codes leave about 3 codes of range at each end.

Power follows the plan's table of 390 nA, with the measured block currents in the
README's results.
