* Eldtick loop amplifier, PMOS-input folded cascode in subthreshold
.subckt amp VDD VSS VH VREF VCTL RST_N TAIL FOLD REPLICA
* input pair, lvt with body on TAIL for the 0.25 to 0.60 V common mode
* W/L stays 0.25, so gm/ID stays near 19 and Gm near 75 nS at 4 nA.
* The 100 um2 gates set 1.5 mV of the offset sigma, the largest share, and add about
* 90 fF to V_H. That is the largest single device the 20 um model bin allows.
xm1 f1 VH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 f2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fold bias from the FOLD tap, a self-cascode stack
* The wide top device, 300 times the W/L of the bottom pair, lifts the sink drains
* about 0.13 V so the sinks stay saturated and the input pair keeps its headroom.
xmb2 FOLD FOLD fx VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bottom pair, the sink unit
xmb1a fx FOLD mb1a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1a2 mb1a1 FOLD mb1a2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1a3 mb1a2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1b fx FOLD mb1b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1b2 mb1b1 FOLD mb1b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1b3 mb1b2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks, three units each, 1.5 times FOLD
* Each unit is three w=1 l=20 in series. The sinks' gm is 1.7 times the pair's, so
* their offset share follows their area. Six times the area brings it to 0.6 mV from 1.5 mV.
xm3a f1 FOLD m3a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3a2 m3a1 FOLD m3a2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3a3 m3a2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b f1 FOLD m3b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b2 m3b1 FOLD m3b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b3 m3b2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c f1 FOLD m3c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c2 m3c1 FOLD m3c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c3 m3c2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a f2 FOLD m4a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a2 m4a1 FOLD m4a2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a3 m4a2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b f2 FOLD m4b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b2 m4b1 FOLD m4b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b3 m4b2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c f2 FOLD m4c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c2 m4c1 FOLD m4c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c3 m4c2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, same density as the top bias device
xm5 d7 FOLD f1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6 OUT FOLD f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output mirror, two l=16 units in series
* The mirror carries 2 nA in weak inversion, so only gate area lowers its offset share,
* to 0.7 mV from 1.4 mV at l=4. The larger gate on d7 moves its pole five times lower,
* to about 15 kHz, still five times the loop's crossover.
xm7a m7 d7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b d7 d7 m7 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8a m8 d7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8b OUT d7 m8 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: output off, VCTL on the replica
* Long inverter devices: at l=0.15 the off PMOS leaks 37 nA at ff and 85 C.
xip RSTB RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin RSTB RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon OUT RST_N VCTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop OUT RSTB VCTL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn REPLICA RSTB VCTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp REPLICA RST_N VCTL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica of the VCO's control follower on its floor diode
* Both are the vco devices scaled to carry the 102 nA of reset near their lock current
* density, so the precharge tracks PVT. Sized on the extraction, whose ring wiring
* raises the lock VCTL, to sit between the tt and ss_cold locks.
xmr REPLICA REPLICA rs VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmd rs rs VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C_OUT, 10 pF in nine units
xco_1 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_2 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_3 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_4 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_5 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_6 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_7 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_8 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
xco_9 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57

.ends amp
