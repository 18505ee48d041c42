* Eldtick loop amplifier, PMOS-input folded cascode in subthreshold
.subckt amp VDD VSS VH VREF VCTL RST_N TAIL FOLD REPLICA
* input pair, lvt with body on TAIL for the 0.25 to 0.60 V common mode
* gm/ID near 19 at 4 nA gives Gm near 75 nS
xm1 f1 VH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 f2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold bias from the FOLD tap, a self-cascode stack
* The wide top device, 200 times the W/L of the bottom pair, lifts the sink drains
* about 0.13 V so the sinks stay saturated and the input pair keeps its headroom.
xmb2 FOLD FOLD fx VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1a fx FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1b fx FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sinks, three units each, 1.5 times FOLD
xm3a f1 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3b f1 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3c f1 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4a f2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4b f2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4c f2 FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascodes, same density as the top bias device
xm5 d7 FOLD f1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6 OUT FOLD f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output mirror, two l=4 units in series
* Small gate area on d7 keeps its pole near 70 kHz, far above the loop's crossover.
xm7a m7 d7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b d7 d7 m7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8a m8 d7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8b OUT d7 m8 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: output off, VCTL on the replica
* Long inverter devices: at l=0.15 the off PMOS leaks 37 nA at ff and 85 C.
xip RSTB RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin RSTB RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon OUT RST_N VCTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop OUT RSTB VCTL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn REPLICA RSTB VCTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp REPLICA RST_N VCTL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica of the VCO's control follower on its floor diode
* Both are the vco devices scaled to carry the 102 nA of reset at their lock current
* density, so the precharge lands just below the lock VCTL and tracks PVT.
xmr REPLICA REPLICA rs VSS sky130_fd_pr__nfet_01v8_lvt w=38 l=8 ad=11.02 as=11.02 pd=76.58 ps=76.58
xmd rs rs VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
