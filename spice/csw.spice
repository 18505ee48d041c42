* Eldtick switched capacitor, hold capacitor and switch drivers
.subckt csw VDD VSS IC VH SW PH_CHG PH_SHR PH_DIS
* C_SW one plate, C_H for alpha near 0.75 with the amp input on VH
* C_SW is drawn about 3 % under the plate that alone gives 100 kHz: the drawn SW and IC
* wiring (37 fF) charge with it.
xcsw SW VSS sky130_fd_pr__cap_mim_m3_1 w=24.54 l=24.54
xch VH VSS sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9

* charge and dump steering
* Dump and charge may overlap at the start of the window, when SW is still at VSS,
* so IC never floats there. At the end the charge switch opens first.
xsc IC ENC SW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd IC END VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* share with half-size dummies
xsda SW ENS_B SW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss SW ENS VH VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsdb VH ENS_B VH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* discharge
xsx SW ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drivers with interlocks
* Each break-before-make gate reads the gate node of the switch it must wait for,
* so the gap holds without a delay line at every corner.
xic1 VDD VSS PH_CHG CHG_B csw_inv
xic2 VDD VSS CHG_B ENC csw_inv
xnd VDD VSS PH_CHG ENC END csw_nor2
xis VDD VSS PH_SHR SHR_B csw_inv
xns VDD VSS SHR_B ENC ENX ENS csw_nor3
xisb VDD VSS ENS ENS_B csw_inv
xix VDD VSS PH_DIS DIS_B csw_inv
xnx VDD VSS DIS_B ENS ENX csw_nor2

.ends csw

* Driver gates use l=0.5 throughout: at l=0.15 the off devices leak tens of nA at ff and 85 C.
.subckt csw_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends csw_inv

.subckt csw_nor2 VDD VSS A B Y
xpa pa A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb Y B pa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends csw_nor2

.subckt csw_nor3 VDD VSS A B C Y
xpa pa A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb pb B pa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc Y C pb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends csw_nor3
