# VCO ring that would not swing at nanoamp currents

## What we saw

The first rebuild of the ring ran its inverters from VL (0.5 to 0.7 V over corners) and starved only the pull-down. It never reached a full swing: the nodes sat between 0.44 and 0.58 V and the oscillation died out or stayed small. Starving both sides with short lvt inverter devices did no better, and at ff_hot the ring stopped at the floor current altogether.

## Cause

At 1 to 3 nA every device is in subthreshold. A short lvt inverter device carries the whole starve current at a VGS of 0.2 V or less, so over most of the swing both the pull-up and the pull-down path are limited by their starvers and the stage drives almost no net current into its output. That dead band covers nearly the whole 0.6 V swing, and at 85 °C the leakage of the lvt PMOS (137 nA for w = 0.42 µm, l = 0.35 µm at VSG = 0) makes it worse. With only the pull-down starved, the unstarved pull-up wins until its input is within about 0.2 V of VL, which gives the same result.

## Fix

Both sides are starved, and the inverter devices are made weak on purpose: pfet_01v8_lvt at w = 0.42 µm, l = 2 µm and nfet_01v8 at w = 0.42 µm, l = 0.5 µm. At mid-swing they carry less than the starve current at every corner, so each stage switches its full starve current and the ring swings from VSS to VL. A pull-up of l = 1 µm already brings the dead band back at ff_hot. The same care applies to every lvt PMOS on VL: none is shorter than 1 µm outside the ring, to keep its leakage at 85 °C below a nanoamp.
