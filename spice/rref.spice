* Eldtick reference resistor with six-bit trim
* Every section is res_xhigh_po and res_high_po (w=0.35) in series, 17.2 % xhigh by
* value, which cancels the two TC1s. R = R_D*(1 + 0.0079*(38 - code)), R_D = 4 MOhm.
* A set TRIM bit shorts its section.
.subckt rref TOP VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* fixed part, 0.8025 R_D
xrfx TOP f1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=74.89
xrfh f1 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=2666.8

* 32 LSB
xr5x s5 s5m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=23.61
xr5h s5m s4 VSS sky130_fd_pr__res_high_po w=0.35 l=839.4
xs5 s5 TRIM5 s4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 LSB
xr4x s4 s4m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=11.82
xr4h s4m s3 VSS sky130_fd_pr__res_high_po w=0.35 l=419.2
xs4 s4 TRIM4 s3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 8 LSB
xr3x s3 s3m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.924
xr3h s3m s2 VSS sky130_fd_pr__res_high_po w=0.35 l=209.1
xs3 s3 TRIM3 s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 LSB
xr2x s2 s2m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.977
xr2h s2m s1 VSS sky130_fd_pr__res_high_po w=0.35 l=104.1
xs2 s2 TRIM2 s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 LSB
xr1x s1 s1m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.503
xr1h s1m s0 VSS sky130_fd_pr__res_high_po w=0.35 l=51.56
xs1 s1 TRIM1 s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 LSB, next to ground
xr0x s0 s0m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.766
xr0h s0m VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25.3
xs0 s0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate, delete when drawn
cwtop TOP VSS 10f
.ends rref
