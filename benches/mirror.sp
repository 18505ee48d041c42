Eldtick mirror block bench
.include spice/mirror.spice

* supply of the block alone
vsup vdd 0 {vdd}

* IREF sink, kit NMOS mirror from an ideal 100 nA on its own supply
vbias vb 0 {vdd}
iref vb ng 100n
xmr1 ng ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 IREF ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs into held voltages
vir nir 0 0.4
rir IR nir 1k
vic nic 0 0.4
ric IC nic 1k

* taps into their node voltages
vtail ntail 0 1.1
rtail TAIL ntail 10k
vfold nfold 0 0.45
rfold FOLD nfold 10k
vfloor nfloor 0 0.45
rfloor FLOOR nfloor 10k
vrail nrail 0 1.0
rrail RAIL nrail 10k
vrep nrep 0 0.55
rrep REPLICA nrep 10k

* reset through 10k, 2 ns edges
vrst nrst 0 dc {vdd} pulse({vdd} 0 5u 2n 2n 10u 40u)
rrst nrst RST_N 10k

xdut vdd 0 IREF IR IC TAIL FOLD FLOOR RAIL REPLICA RST_N mirror

.option method=gear
.control
set num_threads=1

* operating point in run
op
echo "pin_v = $&v(IREF)"
echo "gp_v = $&v(xdut.GP)"
echo "cascode_v = $&v(IREF)"
let headroom = v(vdd) - v(xdut.s1)
echo "main_vsd_v = $&headroom"
echo "split_tail_rail_v = $&v(xdut.split_a)"
echo "split_fold_floor_v = $&v(xdut.split_b)"
echo "ic_leg_v = $&v(xdut.d3)"
echo "rstb_run_v = $&v(xdut.RSTB)"
let ir_na = i(vir)*1e9
let ic_na = i(vic)*1e9
let tail_na = i(vtail)*1e9
let fold_na = i(vfold)*1e9
let floor_na = i(vfloor)*1e9
let rail_na = i(vrail)*1e9
let replica_na = i(vrep)*1e9
let supply_na = -i(vsup)*1e9
echo "ir_na = $&ir_na"
echo "ic_na = $&ic_na"
echo "tail_na = $&tail_na"
echo "fold_na = $&fold_na"
echo "floor_na = $&floor_na"
echo "rail_na = $&rail_na"
echo "replica_na = $&replica_na"
echo "supply_na = $&supply_na"
set tail0 = $&tail_na
set fold0 = $&fold_na
set floor0 = $&floor_na
set rail0 = $&rail_na
set replica0 = $&replica_na
set ic0 = $&ic_na

* IC/IR over both output voltages
let r040 = i(vic)/i(vir)
set r040 = $&r040
echo "ratio_040 = $&r040"
let ratio_error_ppm = (r040 - 1)*1e6
echo "ratio_error_ppm = $&ratio_error_ppm"
alter vir dc=0.1
alter vic dc=0.1
op
let r010 = i(vic)/i(vir)
echo "ratio_010 = $&r010"
alter vir dc=0.65
alter vic dc=0.65
op
let r065 = i(vic)/i(vir)
echo "ratio_065 = $&r065"
dc vic 0.1 0.65 0.01 vir 0.1 0.65 0.05
let dev = abs(i(vic)/i(vir)/$r040 - 1)*100
let devmax = vecmax(dev)
echo "ratio_dev_pct = $&devmax"
alter vir dc=0.4
alter vic dc=0.4

* each tap over its node range at every corner (TAIL 0.56 V at ff_hot to 0.95 V at ss_cold)
dc vtail 0.5 1.0 0.02
let dev = abs(i(vtail)*1e9/$tail0 - 1)*100
let devmax = vecmax(dev)
echo "tail_dev_pct = $&devmax"
dc vfold 0.3 0.6 0.02
let dev = abs(i(vfold)*1e9/$fold0 - 1)*100
let devmax = vecmax(dev)
echo "fold_dev_pct = $&devmax"
dc vfloor 0.3 0.6 0.02
let dev = abs(i(vfloor)*1e9/$floor0 - 1)*100
let devmax = vecmax(dev)
echo "floor_dev_pct = $&devmax"
dc vrail 0.8 1.2 0.02
let dev = abs(i(vrail)*1e9/$rail0 - 1)*100
let devmax = vecmax(dev)
echo "rail_dev_pct = $&devmax"
dc vrep 0.3 0.8 0.02
let dev = abs(i(vrep)*1e9/$replica0 - 1)*100
let devmax = vecmax(dev)
echo "replica_dev_pct = $&devmax"

* IC compliance, where the leg falls to 1 % of its current at 0.4 V
let supply = v(vdd)[0]
set supply = "$&supply"
dc vic 0.6 $&supply 10m
let ic_leg = i(vic)
let ic_floor = $ic0*1e-11
meas dc ic_compliance_v when ic_leg=$&ic_floor fall=1
alter vic dc=0.4

* reset held low
alter vrst dc=0
op
let rep_rst = i(vrep)*1e9
let ic_rst = i(vic)*1e9
let sup_rst = -i(vsup)*1e9
echo "replica_rst_na = $&rep_rst"
echo "ic_rst_na = $&ic_rst"
echo "rstb_rst_v = $&v(xdut.RSTB)"
echo "ic_leg_rst_v = $&v(xdut.d3)"
echo "supply_rst_na = $&sup_rst"

* reset pulse with real edges, the IC leg must not float
alter vrst dc={vdd}
tran 20n 25u
meas tran ic_leg_max_v max v(xdut.d3) from=4u to=25u
meas tran ic_leg_min_v min v(xdut.d3) from=4u to=25u
meas tran replica_pulse_a avg i(vrep) from=10u to=14u
meas tran ic_after_pulse_a avg i(vic) from=20u to=25u

* IC/IR over temperature, box share of F
* The sweep ends the deck, so every figure above is at the corner's temperature.
alter vrst dc=$supply
option temp=-20
op
let ratio_cold_ppm = (i(vic)/i(vir) - 1)*1e6
set ratio_cold_ppm = "$&ratio_cold_ppm"
option temp=27
op
let ratio_room_ppm = (i(vic)/i(vir) - 1)*1e6
set ratio_room_ppm = "$&ratio_room_ppm"
option temp=85
op
let ratio_hot_ppm = (i(vic)/i(vir) - 1)*1e6
compose ratios values ($ratio_cold_ppm) ($ratio_room_ppm) ($&ratio_hot_ppm)
let ratio_tc_ppm = (vecmax(ratios) - vecmin(ratios))/105
let ratio_cold_ppm = $ratio_cold_ppm
let ratio_room_ppm = $ratio_room_ppm
echo "ratio_cold_ppm = $&ratio_cold_ppm"
echo "ratio_room_ppm = $&ratio_room_ppm"
echo "ratio_hot_ppm = $&ratio_hot_ppm"
echo "ratio_tc_ppm = $&ratio_tc_ppm"
.endc
.end
