# Level shifter power

## What we saw

The first level shifter from VL to VDD (cross-coupled PMOS of w = 0.5 µm, l = 8 µm or 20 µm, lvt NMOS pull-downs) drew 200 to 500 fC per cycle, which is 80 to 200 nA at 400 kHz and several times the whole VCO budget. Making the PMOS weaker made it worse.

## Cause

A long cross-coupled PMOS puts its own gate on the opposite switched node. At l = 20 µm that is about 80 fF per node, so every edge moves 150 fC at 1.8 V. The weaker PMOS also gives the output a rise of 50 ns or more, and the sky130_fd_sc_hd__buf_1 behind it then conducts straight through for most of that edge.

## Fix

The cross-coupled PMOS are minimum size (w = 0.42 µm, l = 0.15 µm), and each pull-up is limited by a series pfet_01v8 of w = 0.42 µm, l = 8 µm with its gate on VSS. That long device keeps the pull-down able to win from VL = 0.47 V, and its large gate sits on a DC node. The shifter and buffer then take 35 to 50 fC per cycle at tt and ss_cold and about 100 fC at ff_hot, which is still the largest part of the VCO's supply current.
