Eldtick amp testbench
.include spice/amp.spice

.param vref=0.4

* supply, block current read in vblk
vsup vdd 0 {vdd}
vblk vdd bvdd 0

* bias taps, kit PMOS mirrors from ideal currents
itail gtail 0 8n
xtd gtail gtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xto ptail gtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail ptail TAIL 0
ifold gfold 0 4n
xfd gfold gfold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfo pfold gfold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfold pfold FOLD 0
irep grep 0 2n
xrd grep grep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xro prep grep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrep prep REPLICA 0

* inputs and reset through source resistance
vvh vhs 0 {vref}
rvh vhs VH 100k
vvr vrs 0 {vref}
rvr vrs VREF 100k
vrst rsts 0 {vdd}
rrst rsts RST_N 10k

* output hold for Gm, open at 1e15 otherwise
vhold hold 0 {vdd/2}
rhold hold VCTL 1e15

xdut bvdd 0 VH VREF VCTL RST_N TAIL FOLD REPLICA amp

* precharge starts from VCTL = 0 V
.ic v(VCTL)=0

.option method=gear

.control
set num_threads=1
op
let mid = v(vdd)/2
set vmid = "$&mid"
let supply = v(vdd)
set vdd_v = "$&supply"
let replica_release_v = v(REPLICA)
echo "replica_release_v = $&replica_release_v"

* open-loop sweeps at three common-mode levels, centred where the held output draws no current
* The output range is where the local gain stays within 6 dB of its mid-range value.
foreach tag 025 040 060
  let cmv = $tag/100
  set cm = "$&cmv"
  alter vvr dc = $cm
  alter rhold 1
  let lo = $cm - 40m
  let hi = $cm + 40m
  dc vvh $&lo $&hi 1m
  meas dc vh_zero when i(vhold)=0
  let lo = vh_zero - 4m
  let hi = vh_zero + 4m
  alter rhold 1e15
  dc vvh $&lo $&hi 5u
  let vo = v(VCTL)
  let av = deriv(vo)
  meas dc vh_mid when v(VCTL)=$vmid
  let offset_mv = (vh_mid - $cm)*1000
  meas dc gain_mid find av when v(VCTL)=$vmid
  let gain_db = db(gain_mid)
  let high_gain = av gt gain_mid/2
  let out_low = vecmin(vo + (1 - high_gain)*10)
  let out_high = vecmax(vo*high_gain)
  echo "offset_mv_cm$tag = $&offset_mv"
  echo "gain_db_cm$tag = $&gain_db"
  if $tag = 040
    set vh_bal = "$&vh_mid"
    echo "out_low_v = $&out_low"
    echo "out_high_v = $&out_high"
    let out_top_margin_v = $vdd_v - out_high
    echo "out_top_margin_v = $&out_top_margin_v"
  end
end
alter vvr dc = 0.4

* Gm with VCTL held at mid-range
alter rhold 1
let lo = $vh_bal - 0.5m
let hi = $vh_bal + 0.5m
dc vvh $&lo $&hi 1m
let gm_ns = (i(vhold)[1] - i(vhold)[0])/1m*1e9
echo "gm_ns = $&gm_ns"

* branch currents and inner nodes at balance
alter vvh dc = $vh_bal
op
let i_tail_na = i(vtail)*1e9
let i_fold_na = i(vfold)*1e9
let i_replica_na = i(vrep)*1e9
let i_taps_na = i_tail_na + i_fold_na + i_replica_na
let i_in1_na = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let i_in2_na = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let i_sink1_na = (@m.xdut.xm3a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm3c.msky130_fd_pr__nfet_01v8[id])*1e9
let i_sink2_na = (@m.xdut.xm4a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm4b.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm4c.msky130_fd_pr__nfet_01v8[id])*1e9
let i_casc1_na = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]*1e9
let i_casc2_na = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]*1e9
let i_block_vdd_na = i(vblk)*1e9
let i_supply_na = i_block_vdd_na + i_taps_na
echo "i_tail_na = $&i_tail_na"
echo "i_fold_na = $&i_fold_na"
echo "i_replica_na = $&i_replica_na"
echo "i_taps_na = $&i_taps_na"
echo "i_in1_na = $&i_in1_na"
echo "i_in2_na = $&i_in2_na"
echo "i_sink1_na = $&i_sink1_na"
echo "i_sink2_na = $&i_sink2_na"
echo "i_casc1_na = $&i_casc1_na"
echo "i_casc2_na = $&i_casc2_na"
echo "i_block_vdd_na = $&i_block_vdd_na"
echo "i_supply_na = $&i_supply_na"
let tail_v = v(TAIL)
let fold_v = v(FOLD)
let fx_v = v(xdut.fx)
let f1_v = v(xdut.f1)
let f2_v = v(xdut.f2)
let d7_v = v(xdut.d7)
let out_v = v(xdut.out)
let tail_margin_v = $vdd_v - tail_v
echo "tail_v = $&tail_v"
echo "tail_margin_v = $&tail_margin_v"
echo "fold_v = $&fold_v"
echo "fx_v = $&fx_v"
echo "f1_v = $&f1_v"
echo "f2_v = $&f2_v"
echo "d7_v = $&d7_v"
echo "out_v = $&out_v"

* output current sign over V_H from VSS to VDD, VCTL held at mid-rail
* Points within 5 mV of V_REF are not judged, because there the offset sets the sign.
set faults = 0
foreach tag 025 040 060
  let cmv = $tag/100
  set cm = "$&cmv"
  alter vvr dc = $cm
  dc vvh 0 $vdd_v 4m
  let error = v(vhs) - $cm
  let judged = abs(error) gt 5m
  let wrong = judged*(i(vhold)*error le 0)
  let total = $faults + mean(wrong)*length(wrong)
  set faults = "$&total"
end
echo "sign_faults = $faults"

* slew current into C_OUT, output held across the lock region
* The smallest maximum over VCTL = 0.7 to 1.1 V is printed in each direction.
alter vvr dc = 0.4
set up_min = 1
set down_min = 1
foreach hold 0.7 0.9 1.1
  alter vhold dc = $hold
  dc vvh 0 $vdd_v 10m
  let up = vecmax(i(vhold))
  let down = -vecmin(i(vhold))
  if up < $up_min
    set up_min = "$&up"
  end
  if down < $down_min
    set down_min = "$&down"
  end
end
let i_max_up_na = $up_min*1e9
let i_max_down_na = $down_min*1e9
echo "i_max_up_na = $&i_max_up_na"
echo "i_max_down_na = $&i_max_down_na"
alter vhold dc = $vmid
alter vvh dc = $vh_bal

* precharge in reset, 102 nA on REPLICA, VCTL from 0 V
alter rhold 1e15
alter vrst dc = 0
alter irep dc = 102n
tran 0.5u 600u
let precharge_v = v(VCTL)[length(v(VCTL)) - 1]
let band = precharge_v - 1m
meas tran t_in_band when v(VCTL)=$&band rise=last
let precharge_settle_us = t_in_band*1e6
let replica_reset_v = v(REPLICA)[length(v(REPLICA)) - 1]
echo "precharge_v = $&precharge_v"
echo "precharge_settle_us = $&precharge_settle_us"
echo "replica_reset_v = $&replica_reset_v"

* offset over temperature, box share of F at V_REF = 0.4 V
* The sweep ends the deck, so every figure above is at the corner's temperature.
alter vrst dc = $vdd_v
alter irep dc = 2n
alter rhold 1
alter vhold dc = $vmid
option temp=-20
dc vvh 0.36 0.44 0.5m
meas dc vh_zero when i(vhold)=0
let offset_cold_uv = (vh_zero - 0.4)*1e6
set offset_cold_uv = "$&offset_cold_uv"
option temp=27
dc vvh 0.36 0.44 0.5m
meas dc vh_zero when i(vhold)=0
let offset_room_uv = (vh_zero - 0.4)*1e6
set offset_room_uv = "$&offset_room_uv"
option temp=85
dc vvh 0.36 0.44 0.5m
meas dc vh_zero when i(vhold)=0
let offset_hot_uv = (vh_zero - 0.4)*1e6
compose offsets values ($offset_cold_uv) ($offset_room_uv) ($&offset_hot_uv)
let offset_cold_uv = $offset_cold_uv
let offset_room_uv = $offset_room_uv
let offset_tc_ppm = (vecmax(offsets) - vecmin(offsets))/0.4/105
echo "offset_cold_uv = $&offset_cold_uv"
echo "offset_room_uv = $&offset_room_uv"
echo "offset_hot_uv = $&offset_hot_uv"
echo "offset_tc_ppm = $&offset_tc_ppm"
.endc
.end
