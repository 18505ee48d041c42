* Eldtick switched capacitor, hold capacitor and switch drivers
.subckt csw VDD VSS IC VH PH_CHG PH_SHR PH_DIS
* C_SW one plate, C_H for alpha = 0.76
xcsw SW VSS sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
xch VH VSS sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9

* charge and dump steering, IC never floats for long
xsc IC ENC SW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd IC END VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* share with half-size dummies
xsda SW ENS_B SW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss SW ENS VH VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsdb VH ENS_B VH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* discharge
xsx SW ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* break-before-make drivers
xbc VDD VSS PH_CHG ENC ENC_B csw_bbm
xbd VDD VSS ENC_B END END_B csw_bbm
xbs VDD VSS PH_SHR ENS ENS_B csw_bbm
xbx VDD VSS PH_DIS ENX ENX_B csw_bbm

* wire load estimates, delete when drawn
cwsw SW VSS 8f
cwvh VH VSS 5f
cwic IC VSS 5f
.ends csw

* Rising edge delayed by two slow inverters, falling edge at once.
.subckt csw_bbm VDD VSS IN OUT OUT_B
xi1 VDD VSS IN d1 csw_slowinv
xi2 VDD VSS d1 d2 csw_slowinv
xcd d1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xna VDD VSS IN d2 OUT_B csw_nand2
xio VDD VSS OUT_B OUT csw_inv
.ends csw_bbm

.subckt csw_slowinv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends csw_slowinv

.subckt csw_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends csw_inv

.subckt csw_nand2 VDD VSS A B Y
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends csw_nand2
