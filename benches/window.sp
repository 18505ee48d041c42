Eldtick csw charge window: C_SW' and delta over temperature
.include spice/csw.spice

vsup vdd 0 {vdd}

* one 5 us charge window after a discharge, 1 ns edges
vchg PH_CHG 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
vdis PH_DIS 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vshr PH_SHR 0 0

* IC ramped to V_REF inside the window, charge read in vic
vic IC 0 pwl(0 0 1.5u 0 5.5u 0.4)

xdut vdd 0 IC VH SW PH_CHG PH_SHR PH_DIS csw

* leakage copy held in the charge state, IC and VH at V_REF
xlk vdd 0 ICL VHL SWL vdd 0 0 csw
vicl ICL 0 0.4
vhl VHL 0 0.4

.option method=gear

.control
set num_threads=1
save v(vdd) v(PH_CHG) v(xdut.enc) v(xdut.end) i(vic) i(vicl)
op
let csw_pf = @c.xdut.xcsw.c1[capacitance]*1e12
echo "csw_pf = $&csw_pf"
set csw_pf = "$&csw_pf"
let half = v(vdd)/2
set mid = "$&half"

* C_SW' from the ramp's charge, delta from the switch gates
* The window opens at the later of the charge switch closing and the dump switch opening.
foreach celsius -20 27 85
  option temp=$celsius
  tran 0.1n 7u 0 2n
  meas tran charge integ i(vic) from=1.5u to=5.5u
  meas tran charge_settled integ i(vic) from=1.5u to=5.95u
  meas tran t_chg_rise when v(PH_CHG)=$mid rise=1
  meas tran t_chg_fall when v(PH_CHG)=$mid fall=1
  meas tran t_enc_rise when v(xdut.enc)=$mid rise=1
  meas tran t_end_fall when v(xdut.end)=$mid fall=1
  meas tran t_enc_fall when v(xdut.enc)=$mid fall=1
  let cprime_pf = -charge/0.4*1e12
  let t_open = max(t_enc_rise, t_end_fall)
  let delta_ns = ((t_enc_fall - t_chg_fall) - (t_open - t_chg_rise))*1e9
  let cprime_settled_pf = -charge_settled/0.4*1e12
  set cprime_$celsius = "$&cprime_pf"
  set settled_$celsius = "$&cprime_settled_pf"
  set delta_$celsius = "$&delta_ns"
end

let cprime_cold_pf = $cprime_-20
let cprime_room_pf = $cprime_27
let cprime_hot_pf = $cprime_85
let parasitic_pct = (cprime_room_pf/$csw_pf - 1)*100
compose inverse values (1/$cprime_-20) (1/$cprime_27) (1/$cprime_85)
let cprime_tc_ppm = (vecmax(inverse) - vecmin(inverse))*cprime_room_pf/105*1e6
echo "cprime_cold_pf = $&cprime_cold_pf"
echo "cprime_room_pf = $&cprime_room_pf"
echo "cprime_hot_pf = $&cprime_hot_pf"
echo "parasitic_pct = $&parasitic_pct"
echo "cprime_tc_ppm = $&cprime_tc_ppm"

* The 5.5 us read misses the charge still behind the charge switch, I*R_on*C_SW',
* and R_on rises with temperature. The read at 5.95 us has settled.
let cprime_settled_room_pf = $settled_27
compose inverse_settled values (1/$settled_-20) (1/$settled_27) (1/$settled_85)
let cprime_settled_tc_ppm = (vecmax(inverse_settled) - vecmin(inverse_settled))*cprime_settled_room_pf/105*1e6
echo "cprime_settled_room_pf = $&cprime_settled_room_pf"
echo "cprime_settled_tc_ppm = $&cprime_settled_tc_ppm"

* delta against R_REF*C_SW' = 5 us
let delta_cold_ns = $delta_-20
let delta_room_ns = $delta_27
let delta_hot_ns = $delta_85
compose deltas values ($delta_-20) ($delta_27) ($delta_85)
let delta_tc_ppm = (vecmax(deltas) - vecmin(deltas))*1e-9/5u/105*1e6
echo "delta_cold_ns = $&delta_cold_ns"
echo "delta_room_ns = $&delta_room_ns"
echo "delta_hot_ns = $&delta_hot_ns"
echo "delta_tc_ppm = $&delta_tc_ppm"

* leakage out of IC and SW, share of F as leak*T/2/(C_SW'*V_REF), T = 10 us
* gmin lowered after the transients, or its 1 pS per junction would read as leakage
option gmin=1e-15
foreach celsius -20 27 85
  option temp=$celsius
  op
  let leak = -i(vicl)
  set leak_$celsius = "$&leak"
end
let leak_cold_pa = $leak_-20*1e12
let leak_room_pa = $leak_27*1e12
let leak_hot_pa = $leak_85*1e12
compose leaks values ($leak_-20) ($leak_27) ($leak_85)
let leak_tc_ppm = (vecmax(leaks) - vecmin(leaks))*5u/($settled_27*1e-12*0.4)/105*1e6
echo "leak_cold_pa = $&leak_cold_pa"
echo "leak_room_pa = $&leak_room_pa"
echo "leak_hot_pa = $&leak_hot_pa"
echo "leak_tc_ppm = $&leak_tc_ppm"
.endc
.end
