* Eldtick VCO: current-starved ring on a VSS-referred local rail
.subckt vco VDD VSS VCTL FLOOR RAIL CKV
* rail reference: two NMOS diodes on the 4 nA RAIL current, 1.18 V at ss_cold
* against the source's VDD - 0.4 V compliance
xr1 RAIL RAIL rx VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 rx rx VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* local rail VL, 0.47 to 0.73 V over corners
* wide lvt follower in subthreshold for a small VGS, long enough to keep DIBL off VL
xfol VDD RAIL VL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl VL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* starve bias
* The control device is a source follower into the floor diode, so the diode's
* rising voltage degenerates it and K_F stays near 7 /V. Its drain is on VDD to
* keep the control current off VL.
xfd FLOOR FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The ring kicks FLOOR through the starve gates, and the control device's gate
* capacitance, which changes with VCTL, would tilt the floor by 0.15 % without this.
xcf FLOOR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc VDD VCTL FLOOR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm pb FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd pb pb VL VL sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* three-stage ring, both sides starved at 3/8 of the floor diode current
* Inverter devices are long so that at mid-swing they carry less than the
* starve current even at ff_hot, otherwise the stage has a dead band and the
* ring stalls at the floor. The pull-downs are lvt, which switch fast at VL's
* 0.5 V swing even with a slow NMOS process.
xq1 p1 pb VL VL sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 a2 a1 p1 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 a2 a1 s1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1 s1 FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2 p2 pb VL VL sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 a3 a2 p2 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 a3 a2 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 s2 FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq3 p3 pb VL VL sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 a1 a3 p3 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 a1 a3 s3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3 s3 FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffers on VL: stacked inverter, then two inverters for the shifter's inputs
xbp1 bt a1 VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 b1 a1 bt VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn2 b1 a1 bb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn1 bb a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 b2 b1 VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin2 b2 b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 b3 b2 VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin3 b3 b2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter to VDD
* The pull-ups are limited by long PMOS with grounded gates, so the switched
* nodes carry no large gate and the lvt pull-downs win from VL = 0.47 V.
* A long cross-coupled PMOS instead puts 80 fF on each node.
xlr1 h1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlr2 h2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp1 o1 o2 h1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp2 o2 o1 h2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln1 o1 b2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 o2 b3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbuf o2 VSS VSS VDD VDD CKV sky130_fd_sc_hd__buf_1

.ends vco
