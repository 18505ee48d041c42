* Eldtick reference resistor with six-bit trim
.subckt rref VDD VSS TOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* Every section is res_xhigh_po (w=1.41) then res_high_po (w=0.35), 17.5 % xhigh by value,
* so the TC1s cancel and the TC2 bow is centred on -20 to 85 C. R = R_M*(1.2505 - 0.007952*code),
* R_M = 4.140 MOhm = 1.052*R_D, with R_D from the lock at tt. Lengths include the kit's head resistance.
* A set TRIM bit shorts its section, so a higher code gives a higher frequency.
* Long sections are drawn as straight stripes in series, at most one res_high_po
* stripe tall. Each stripe brings one more head, taken off the stripe lengths.
* xhigh at w=1.41: its body mismatch set R_REF's sigma, 0.170 % at w=0.35 against
* the 0.1 % share, 0.052 % at w=1.41 (make mismatch).
* Each section ends in an always-on copy of its switch (xd) at the same source node, so a
* set bit swaps one on-resistance for another and takes out exactly the section's
* resistors. Every code then carries six on-resistances (3.7 kOhm at tt).

* fixed part, 0.75 R_M
xrfx_1 TOP rfx_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=73.38
xrfx_2 rfx_1 rfx_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=73.38
xrfx_3 rfx_2 rfx_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=73.38
xrfx_4 rfx_3 rfx_4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=73.38
xrfx_5 rfx_4 f1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=73.38
xrfh_1 f1 rfh_1 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_2 rfh_1 rfh_2 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_3 rfh_2 rfh_3 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_4 rfh_3 rfh_4 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_5 rfh_4 rfh_5 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_6 rfh_5 rfh_6 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_7 rfh_6 rfh_7 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_8 rfh_7 rfh_8 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_9 rfh_8 rfh_9 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_10 rfh_9 rfh_10 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_11 rfh_10 rfh_11 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_12 rfh_11 rfh_12 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_13 rfh_12 rfh_13 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_14 rfh_13 rfh_14 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_15 rfh_14 rfh_15 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_16 rfh_15 rfh_16 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_17 rfh_16 rfh_17 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_18 rfh_17 rfh_18 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_19 rfh_18 rfh_19 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_20 rfh_19 rfh_20 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_21 rfh_20 rfh_21 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_22 rfh_21 rfh_22 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_23 rfh_22 rfh_23 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_24 rfh_23 rfh_24 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_25 rfh_24 rfh_25 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_26 rfh_25 rfh_26 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_27 rfh_26 rfh_27 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_28 rfh_27 rfh_28 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_29 rfh_28 rfh_29 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69
xrfh_30 rfh_29 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=84.69

* 32 LSB
xr5x_1 s5 r5x_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=62.36
xr5x_2 r5x_1 s5m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=62.36
xr5h_1 s5m r5h_1 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_2 r5h_1 r5h_2 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_3 r5h_2 r5h_3 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_4 r5h_3 r5h_4 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_5 r5h_4 r5h_5 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_6 r5h_5 r5h_6 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_7 r5h_6 r5h_7 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_8 r5h_7 r5h_8 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_9 r5h_8 r5h_9 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xr5h_10 r5h_9 d5 VSS sky130_fd_pr__res_high_po w=0.35 l=86.4
xd5 d5 VDD s4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 s5 TRIM5 s4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 LSB
xr4x s4 s4m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=62.38
xr4h_1 s4m r4h_1 VSS sky130_fd_pr__res_high_po w=0.35 l=86.38
xr4h_2 r4h_1 r4h_2 VSS sky130_fd_pr__res_high_po w=0.35 l=86.38
xr4h_3 r4h_2 r4h_3 VSS sky130_fd_pr__res_high_po w=0.35 l=86.38
xr4h_4 r4h_3 r4h_4 VSS sky130_fd_pr__res_high_po w=0.35 l=86.38
xr4h_5 r4h_4 d4 VSS sky130_fd_pr__res_high_po w=0.35 l=86.38
xd4 d4 VDD s3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 s4 TRIM4 s3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 8 LSB
xr3x s3 s3m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=31.17
xr3h_1 s3m r3h_1 VSS sky130_fd_pr__res_high_po w=0.35 l=71.82
xr3h_2 r3h_1 r3h_2 VSS sky130_fd_pr__res_high_po w=0.35 l=71.82
xr3h_3 r3h_2 d3 VSS sky130_fd_pr__res_high_po w=0.35 l=71.82
xd3 d3 VDD s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 s3 TRIM3 s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 LSB
xr2x s2 s2m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=15.56
xr2h_1 s2m r2h_1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.63
xr2h_2 r2h_1 d2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.63
xd2 d2 VDD s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 s2 TRIM2 s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 LSB
xr1x s1 s1m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=7.77
xr1h s1m d1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.61
xd1 d1 VDD s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 s1 TRIM1 s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 LSB, next to ground
xr0x s0 s0m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=3.87
xr0h s0m d0 VSS sky130_fd_pr__res_high_po w=0.35 l=26.31
xd0 d0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0 s0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rref
