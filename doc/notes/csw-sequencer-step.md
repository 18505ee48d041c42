# Sequencer miscount under Gear with a long time step

## What we saw

In the csw testbench the sequencer never left the charge state. After the first VCO period CLKQ (q0) followed CLKV, rising on the rising clock edge and falling on the falling one, and q1 never rose, so PH_SHR never came and C_SW charged past 1.2 V. The same netlist, clock and reset counted correctly with the trapezoidal method.

## Cause

With `.option method=gear` and a maximum time step of 2 ns, ngspice integrates the internal nodes of the kit's sky130_fd_sc_hd__dfrtp_1 wrongly, and the flop's output tracks its clock. It is numerical, because the trapezoidal method at 2 ns counts every edge. At tt Gear counts right from 0.5 ns down, and at 1 ns it already skips and repeats states. At ff_hot Gear with the default reltol still fails at 0.2 ns (the counter stops in state 11), and it counts right at 0.05 ns, or at 0.2 ns with reltol = 1e-4.

We also released RST_N at 3 µs, exactly on a clock edge. The flops then see a recovery violation that ngspice can hold metastable for ever, because a simulation has no noise.

## Fix

The testbench runs Gear with reltol = 1e-4 and a maximum step of 0.2 ns, and RST_N is released at 4.8 µs, away from any clock edge. That costs about 170 CPU-seconds for 78 µs at each corner. Any bench that simulates the sequencer under Gear needs the same limit, and it should check the count (one PH_SHR pulse every four CLKV periods), not assume it.
