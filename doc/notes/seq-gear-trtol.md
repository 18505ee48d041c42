# Sequencer flops lose state in whole-loop runs

## What we saw

With the VCO driving the synthesised Johnson counter, the number of CKV rising edges per CLK cycle wandered between 1 and 8 instead of 4. The flops changed state while CKV was steady, tens of ns away from any clock edge. The same netlist on a pulse clock through 100 ohm counted right.

## Cause

Numerical. A pulse source puts breakpoints on its edges, so ngspice places time points there. The VCO's edges come with no breakpoint, and with the default truncation error check the simulator stepped over a whole CKV edge in one 50 ns step and the latches inside sky130_fd_sc_hd__dfrtp_1 and dfstp_1 settled on the wrong side.

## First fix, not enough

`.option method=gear trtol=0.2` with a 20 ns maximum step counted exactly 4 edges per cycle at tt, at about 320 CPU-seconds per simulated ms. At ff_hot with 90 nA the same setting miscounted 2 of 18 CLK cycles, and Gear with reltol = 1e-4 at a 2 ns step miscounted every cycle, so the iref, ripple and step figures at ff_hot were miscounts, not the circuit.

## Fix

Whole-loop runs replace the transistor sequencer by the same gates in XSPICE (`eldtick/sequencer.py`, from build/seq/seq.v), behind bridges at VDD/2, with each gate's delay and each output's transition from the hd Liberty nearest the corner. The loop at tt then locks at 99.97 kHz with four CKV edges in every cycle, at about 260 CPU-s per simulated ms including the operating point. The transistor sequencer is simulated on its own in the `counter` bench on the VCO's CKV, at a 0.05 ns step around each CKV edge, and in the `power` bench at tt under the old setting, where the bench's lock test checks four edges in each of its ten cycles.
