Eldtick lock at the default trim code
.include spice/eldtick.spice
.include benches/fixture.sp

* preset near lock
.ic v(xdut.xcore.vctl)=0.62 v(xdut.xcore.vh)=0.4

.control
set num_threads=1
save v(clk) v(xdut.xcore.vctl) v(xdut.xcore.vh) i(vsup)
tran 20n 0.6m uic
wrdata lock.dat v(clk) v(xdut.xcore.vctl) v(xdut.xcore.vh)
meas tran vctl_v find v(xdut.xcore.vctl) at=0.6m
.endc
.end
