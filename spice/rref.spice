* Eldtick reference resistor with six-bit trim
.subckt rref TOP VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* Every section is res_xhigh_po then res_high_po (w=0.35), 17.5 % xhigh by value, so the
* TC1s cancel and the TC2 bow is centred on -20 to 85 C. R = R_M*(1.25 - 0.00794*code),
* R_M = 4.137 MOhm = 1.051*R_D, with R_D from the lock at tt. Lengths include the kit's head resistance.
* A set TRIM bit shorts its section, so a higher code gives a higher frequency.

* fixed part, 0.75 R_M
xrfx TOP f1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.63
xrfh f1 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=2572

* 32 LSB
xr5x s5 s5m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=24.96
xr5h s5m s4 VSS sky130_fd_pr__res_high_po w=0.35 l=870.5
xs5 s5 TRIM5 s4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 LSB
xr4x s4 s4m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=12.5
xr4h s4m s3 VSS sky130_fd_pr__res_high_po w=0.35 l=434.8
xs4 s4 TRIM4 s3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 8 LSB
xr3x s3 s3m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.263
xr3h s3m s2 VSS sky130_fd_pr__res_high_po w=0.35 l=216.9
xs3 s3 TRIM3 s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 LSB
xr2x s2 s2m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.146
xr2h s2m s1 VSS sky130_fd_pr__res_high_po w=0.35 l=108
xs2 s2 TRIM2 s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 LSB
xr1x s1 s1m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.588
xr1h s1m s0 VSS sky130_fd_pr__res_high_po w=0.35 l=53.52
xs1 s1 TRIM1 s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 LSB, next to ground
xr0x s0 s0m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8088
xr0h s0m VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26.28
xs0 s0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate, delete when drawn
cwtop TOP VSS 10f
.ends rref
