Eldtick trim switches: box TC share of F from their on-resistance
.include spice/rref.spice

* Each code runs the ladder twice, once with its nfet switches and their series copies
* and once with ideal shorts in their place (rref_ideal below). The difference of the
* two box TCs of 1/R is the switches' share. res_xhigh_po is left flat (no brbody
* alter) in both, so the resistor TC cancels in the difference.

vsup vdd 0 {vdd}

* each ladder's TOP held at V_REF by its own source, so the switches sit at their
* working voltages and the source's current reads R
vt00 t00 0 0.4
x00 vdd 0 t00 0 0 0 0 0 0 rref
vt00i t00i 0 0.4
x00i vdd 0 t00i 0 0 0 0 0 0 rref_ideal
* code 38 = 100110
vt38 t38 0 0.4
x38 vdd 0 t38 0 vdd vdd 0 0 vdd rref
vt38i t38i 0 0.4
x38i vdd 0 t38i 0 vdd vdd 0 0 vdd rref_ideal
vt63 t63 0 0.4
x63 vdd 0 t63 vdd vdd vdd vdd vdd vdd rref
vt63i t63i 0 0.4
x63i vdd 0 t63i vdd vdd vdd vdd vdd vdd rref_ideal

* ladder with ideal switches, section lengths as in the rref block, one stripe each
* Keep in step with the rref block's sections.
.subckt rref_ideal VDD VSS TOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xrfx TOP f1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=367.03
xrfh f1 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=2568.8
xr5x s5 s5m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=124.75
xr5h s5m s4 VSS sky130_fd_pr__res_high_po w=0.35 l=872.7
s5 s5 s4 TRIM5 VSS swid
xr4x s4 s4m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=62.38
xr4h s4m s3 VSS sky130_fd_pr__res_high_po w=0.35 l=435.8
s4 s4 s3 TRIM4 VSS swid
xr3x s3 s3m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=31.17
xr3h s3m s2 VSS sky130_fd_pr__res_high_po w=0.35 l=217.4
s3 s3 s2 TRIM3 VSS swid
xr2x s2 s2m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=15.56
xr2h s2m s1 VSS sky130_fd_pr__res_high_po w=0.35 l=108.23
s2 s2 s1 TRIM2 VSS swid
xr1x s1 s1m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=7.77
xr1h s1m s0 VSS sky130_fd_pr__res_high_po w=0.35 l=53.61
s1 s1 s0 TRIM1 VSS swid
xr0x s0 s0m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=3.87
xr0h s0m VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26.31
s0 s0 VSS TRIM0 VSS swid
.model swid sw vt=0.5 vh=0 ron=1m roff=1e15
.ends rref_ideal

.control
set num_threads=1
save i(vt00) i(vt00i) i(vt38) i(vt38i) i(vt63) i(vt63i)
option temp=-20
op
let g = -i(vt00)/0.4
set g00_cold = "$&g"
let g = -i(vt00i)/0.4
set gi00_cold = "$&g"
let g = -i(vt38)/0.4
set g38_cold = "$&g"
let g = -i(vt38i)/0.4
set gi38_cold = "$&g"
let g = -i(vt63)/0.4
set g63_cold = "$&g"
let g = -i(vt63i)/0.4
set gi63_cold = "$&g"
option temp=27
op
let g = -i(vt00)/0.4
set g00_room = "$&g"
let g = -i(vt00i)/0.4
set gi00_room = "$&g"
let g = -i(vt38)/0.4
set g38_room = "$&g"
let g = -i(vt38i)/0.4
set gi38_room = "$&g"
let g = -i(vt63)/0.4
set g63_room = "$&g"
let g = -i(vt63i)/0.4
set gi63_room = "$&g"
option temp=85
op
let g = -i(vt00)/0.4
set g00_hot = "$&g"
let g = -i(vt00i)/0.4
set gi00_hot = "$&g"
let g = -i(vt38)/0.4
set g38_hot = "$&g"
let g = -i(vt38i)/0.4
set gi38_hot = "$&g"
let g = -i(vt63)/0.4
set g63_hot = "$&g"
let g = -i(vt63i)/0.4
set gi63_hot = "$&g"

* box TC of 1/R with the switches, without, and the difference
compose gr values ($g00_cold) ($g00_room) ($g00_hot)
compose gid values ($gi00_cold) ($gi00_room) ($gi00_hot)
let r_mohm = 1e-6/$g00_room
let ron_ppm = ($gi00_room/$g00_room - 1)*1e6
let box = (vecmax(gr) - vecmin(gr))/$g00_room/105*1e6
let boxi = (vecmax(gid) - vecmin(gid))/$gi00_room/105*1e6
let sw_tc = box - boxi
echo "r00_mohm = $&r_mohm"
echo "ron00_ppm = $&ron_ppm"
echo "box00_ppm = $&box"
echo "box_ideal00_ppm = $&boxi"
echo "switch_tc00_ppm = $&sw_tc"
compose gr values ($g38_cold) ($g38_room) ($g38_hot)
compose gid values ($gi38_cold) ($gi38_room) ($gi38_hot)
let r_mohm = 1e-6/$g38_room
let ron_ppm = ($gi38_room/$g38_room - 1)*1e6
let box = (vecmax(gr) - vecmin(gr))/$g38_room/105*1e6
let boxi = (vecmax(gid) - vecmin(gid))/$gi38_room/105*1e6
let sw_tc = box - boxi
echo "r38_mohm = $&r_mohm"
echo "ron38_ppm = $&ron_ppm"
echo "box38_ppm = $&box"
echo "box_ideal38_ppm = $&boxi"
echo "switch_tc38_ppm = $&sw_tc"
compose gr values ($g63_cold) ($g63_room) ($g63_hot)
compose gid values ($gi63_cold) ($gi63_room) ($gi63_hot)
let r_mohm = 1e-6/$g63_room
let ron_ppm = ($gi63_room/$g63_room - 1)*1e6
let box = (vecmax(gr) - vecmin(gr))/$g63_room/105*1e6
let boxi = (vecmax(gid) - vecmin(gid))/$gi63_room/105*1e6
let sw_tc = box - boxi
echo "r63_mohm = $&r_mohm"
echo "ron63_ppm = $&ron_ppm"
echo "box63_ppm = $&box"
echo "box_ideal63_ppm = $&boxi"
echo "switch_tc63_ppm = $&sw_tc"
.endc
.end
