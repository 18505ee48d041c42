* Eldtick loop amplifier: PMOS-input folded cascode in subthreshold, C_OUT is the loop filter
.subckt amp VDD VSS VH VREF VCTL RST_N TAIL FOLD REPLICA
* input pair, lvt for the 0.25 V low end of the common mode
xm1 f1 VH TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 f2 VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold bias, the weak top diode sets the sinks near 0.15 V above their Vgs
xmb2 BN2 BN2 bn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1 bn bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwbn BN2 VSS 5f

* sinks, one FOLD current each
xm3 f1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 f2 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascodes
xm5 d7 BN2 f1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 OUT BN2 f2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirror
xm7 d7 d7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 OUT d7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: output off, VCTL to the replica knee
xip RSTB RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin RSTB RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon OUT RST_N VCTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop OUT RSTB VCTL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn REP RSTB VCTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp REP RST_N VCTL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica of the VCO control device at the floor current
xmr REP REP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C_OUT, 10 pF
xco VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* wire load estimates, delete when drawn
cwout OUT VSS 5f
cwd7 d7 VSS 3f
.ends amp
