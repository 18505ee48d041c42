# Sequencer flops lose state in whole-loop runs

## What we saw

With the VCO driving the synthesised Johnson counter, the number of CKV rising edges per CLK cycle wandered between 1 and 8 instead of 4. The flops changed state while CKV was steady, tens of ns away from any clock edge. The same netlist on a pulse clock through 100 ohm counted right.

## Cause

Numerical. A pulse source puts breakpoints on its edges, so ngspice places time points there. The VCO's edges come with no breakpoint, and with the default truncation error check the simulator stepped over a whole CKV edge in one 50 ns step and the latches inside sky130_fd_sc_hd__dfrtp_1 and dfstp_1 settled on the wrong side. Tightening only the maximum step or reltol did not fix it reliably (counts still wrong at 2, 5 and 10 ns with the trapezoidal method, and at 10 ns with Gear).

## Fix

Every whole-loop bench runs `.option method=gear trtol=0.2` with a 20 ns maximum step, which counted exactly 4 edges per cycle over 36 cycles of a 200 µs VCO and sequencer run, and prints `ckv_per_clk` so that a miscount shows in the figures. The price is run time: about 390 CPU-seconds per simulated ms of the whole loop at tt, against about 50 with the default check.
