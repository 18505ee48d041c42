# vco bench: one CLK cycle lost at the window's end

## What we saw

At ss devices with res and cap low the vco bench printed 4.8 CKV edges per CLK cycle (24 edges over 5 cycles), although the window from the first to the last CLK rise held 6 cycles and a rerun with the waveforms written out counted 4 CKV rises in each.

## Cause

The bench counted transitions by the sample that follows them and compared that sample's time with the interpolated time of the first and last CLK rise. Whether the last CLK rise fell inside the window then depended on where the time points happened to land.

## Fix

The counting window is moved back half a CKV period, so each CLK rise and the CKV rise that clocks it fall on the same side of both ends. At tt the bench again prints 24 CKV edges over 6 CLK cycles.
