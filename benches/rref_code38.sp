Eldtick R_REF at the default code 38
.include spice/rref.spice

xdut vdd 0 top trim0 trim1 trim2 trim3 trim4 trim5 rref

* TOP held at V_REF, as in the rref bench
vtop top 0 0.4
vsup vdd 0 {vdd}

* code 38 (bits 1, 2 and 5 set) through 10k
vt0 tq0 0 0
vt1 tq1 0 {vdd}
vt2 tq2 0 {vdd}
vt3 tq3 0 0
vt4 tq4 0 0
vt5 tq5 0 {vdd}
rt0 tq0 trim0 10k
rt1 tq1 trim1 10k
rt2 tq2 trim2 10k
rt3 tq3 trim3 10k
rt4 tq4 trim4 10k
rt5 tq5 trim5 10k

.control
set num_threads=1
op
let rref_mohm = -0.4/i(vtop)/1e6
echo "rref_mohm = $&rref_mohm"
.endc
.end
