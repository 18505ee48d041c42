* Eldtick reference mirror
.subckt mirror VDD VSS IREF IR IC TAIL FOLD FLOOR RAIL REPLICA RST_N
* Each main leg is ten lvt units of w=5.8 l=20 in series, W/L = 5.8/200 in strong inversion
* (|Vgs| 0.87 V, gm/ID 5.5 at tt). We use lvt because the standard pfet needs 1.3 V of Vgs at
* ss_cold, which leaves the IREF pin near 0.1 V. Pelgrom with the kit's lvt Avt of 10.9 mV.um per
* device gives sigma(IC/IR) = 5.5 * 1.41 * 10.9 mV / sqrt(1160 um2) = 0.25 % at tt. Thirty draws
* of the kit's mismatch model give 0.18 % at tt and 0.23 % at ss_cold, because the upper units of
* a stack weigh less than the gm/ID of the saturated unit says.
* The area is held there because the gate line charges from I_REF alone: 3500 um2 of gate
* settles in 0.23 ms at ss_cold.

* input leg
* The cascodes (w=4 l=4, gm/ID near 14) take their gate from the pin, 0.19 V under GP, which
* leaves the main stacks 0.43 V of Vsd at ss_cold.
xm1_1 m1_1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_2 m1_2 GP m1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_3 m1_3 GP m1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_4 m1_4 GP m1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_5 m1_5 GP m1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_6 m1_6 GP m1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_7 m1_7 GP m1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_8 m1_8 GP m1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_9 m1_9 GP m1_8 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm1_10 s1 GP m1_9 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xc1 GP IREF s1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.9 Mohm in twenty stripes, one head less per stripe
xrb_1 GP rb_1 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_2 rb_1 rb_2 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_3 rb_2 rb_3 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_4 rb_3 rb_4 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_5 rb_4 rb_5 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_6 rb_5 rb_6 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_7 rb_6 rb_7 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_8 rb_7 rb_8 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_9 rb_8 rb_9 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_10 rb_9 rb_10 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_11 rb_10 rb_11 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_12 rb_11 rb_12 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_13 rb_12 rb_13 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_14 rb_13 rb_14 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_15 rb_14 rb_15 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_16 rb_15 rb_16 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_17 rb_16 rb_17 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_18 rb_17 rb_18 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_19 rb_18 rb_19 VDD sky130_fd_pr__res_high_po w=0.35 l=89.08
xrb_20 rb_19 IREF VDD sky130_fd_pr__res_high_po w=0.35 l=89.08

* IR leg
xm2_1 m2_1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_2 m2_2 GP m2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_3 m2_3 GP m2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_4 m2_4 GP m2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_5 m2_5 GP m2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_6 m2_6 GP m2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_7 m2_7 GP m2_6 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_8 m2_8 GP m2_7 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_9 m2_9 GP m2_8 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm2_10 s2 GP m2_9 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xc2 IR IREF s2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IC leg
xm3_1 m3_1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_2 m3_2 GP m3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_3 m3_3 GP m3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_4 m3_4 GP m3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_5 m3_5 GP m3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_6 m3_6 GP m3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_7 m3_7 GP m3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_8 m3_8 GP m3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_9 m3_9 GP m3_8 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xm3_10 s3 GP m3_9 VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=20 ad=1.682 as=1.682 pd=12.18 ps=12.18
xc3 d3 IREF s3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset steering of the IC leg, IC in run and REPLICA in reset
* long minimum-width switches for low leakage at ff_hot
xsc IC RST_N d3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr REPLICA RSTB d3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The replica node sits near 1 V, too high for the NMOS alone at ss_cold, so a PMOS joins it.
xsrp REPLICA RST_N d3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* local inverse of RST_N
xip RSTB RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin RSTB RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAIL and RAIL taps, 12 nA trunk split 2:1
* The taps are current dividers. A trunk of w=0.5 units takes most of the overdrive and the
* leaves share its drain, so a few units make nA currents at the mirror's current density
* without cascodes. These leaves stay close to the trunk density, which keeps TAIL in
* saturation up to 1.3 V at ss_cold (0.32 V of Vsd).
xtrunk_a_1 trunk_a_1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_a_2 trunk_a_2 GP trunk_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_a_3 trunk_a_3 GP trunk_a_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_a_4 trunk_a_4 GP trunk_a_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_a_5 trunk_a_5 GP trunk_a_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_a_6 split_a GP trunk_a_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_1 tail_1 GP split_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xtail_2 tail_2 GP tail_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xtail_3 TAIL GP tail_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrail_1 rail_1 GP split_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrail_2 rail_2 GP rail_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrail_3 rail_3 GP rail_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrail_4 rail_4 GP rail_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrail_5 rail_5 GP rail_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrail_6 RAIL GP rail_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* FOLD, FLOOR and REPLICA taps, 10 nA trunk split 2:2:1
* wide leaves in weak inversion, about 4 % sigma each
xtrunk_b_1 trunk_b_1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_2 trunk_b_2 GP trunk_b_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_3 trunk_b_3 GP trunk_b_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_4 trunk_b_4 GP trunk_b_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_5 trunk_b_5 GP trunk_b_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_6 trunk_b_6 GP trunk_b_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_7 trunk_b_7 GP trunk_b_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_8 trunk_b_8 GP trunk_b_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrunk_b_9 split_b GP trunk_b_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfold_1 FOLD GP split_b VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloor_1 FLOOR GP split_b VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_1 replica_1 GP split_b VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_2 REPLICA GP replica_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate line bypass to VDD
xcg VDD GP sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends mirror
