Eldtick core with its phases and VCTL forced, for the model's block parameters
.option method=gear
.option reltol=3e-4
.param code=38 iref=100n vctl_set=0.9 vctl_second=0.9 t_switch=1 vh_set=0.4 sw_set=0.2

vsup vdd 0 {vdd}
vrst RST_N 0 {vdd}

* I_REF sink as in benches/loop.sp
iref vdd ng {iref}
xmr1 ng ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 iref_sink ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpin IREF iref_sink 0

* static TRIM pins
bt0 TRIM0 0 v = v(vdd)*(floor(code/1) - 2*floor(code/2))
bt1 TRIM1 0 v = v(vdd)*(floor(code/2) - 2*floor(code/4))
bt2 TRIM2 0 v = v(vdd)*(floor(code/4) - 2*floor(code/8))
bt3 TRIM3 0 v = v(vdd)*(floor(code/8) - 2*floor(code/16))
bt4 TRIM4 0 v = v(vdd)*(floor(code/16) - 2*floor(code/32))
bt5 TRIM5 0 v = v(vdd)*(floor(code/32) - 2*floor(code/64))

xdut vdd 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N PH_CHG PH_SHR PH_DIS CKV core

* CKV into the sequencer's two clock pins
xckv1 CKV 0 0 vdd vdd ckv1 sky130_fd_sc_hd__clkbuf_1
xckv2 CKV 0 0 vdd vdd ckv2 sky130_fd_sc_hd__clkbuf_1
.end
