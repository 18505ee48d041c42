Eldtick VCO open-loop testbench
.include spice/vco.spice
.include build/seq/seq.spice

.param vctl_set=0 dvdd=0

* supply through 1 ohm, VCO and sequencer on their own ammeters
vsup vs 0 {vdd+dvdd}
rsup vs vdd 1
vmvco vdd vddvco 0
vmseq vdd vddseq 0

* FLOOR and RAIL from a kit PMOS mirror on an ideal 4 nA
iin gm 0 4n
xmd1 vdd gm md vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2 md gm gm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf1 vdd gm mf vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf2 mf gm floor vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr1 vdd gm mr vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 mr gm rail vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCTL through 100k onto 10 pF
vctl vc 0 {vctl_set}
rctl vc vctl 100k
cctl vctl 0 10p

xvco vddvco 0 vctl floor rail ckv vco

* sequencer on CKV, reset released through 10k
vrst rq 0 pwl(0 0 3u 0 3.01u {vdd+dvdd})
rrst rq rst_n 10k
xseq ckv rst_n ph_chg ph_shr ph_dis clkq vddseq 0 seq

* phase loads: an inverter input and wire on each, as the csw drivers present
xlc1 lc ph_chg vddseq vddseq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc2 lc ph_chg 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls1 ls ph_shr vddseq vddseq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xls2 ls ph_shr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld1 ld ph_dis vddseq vddseq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xld2 ld ph_dis 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cpc ph_chg 0 3f
cps ph_shr 0 3f
cpd ph_dis 0 3f

* CLKQ drives the CLK buffer and its 50 fF
xclk clkq 0 0 vddseq vddseq clk sky130_fd_sc_hd__buf_1
cclk clk 0 50f

* ring kick, the symmetric operating point does not start by itself
.ic v(xvco.a1)=0
* Gear with the default trtol of 7 lets the sequencer flops lose their state
* between clock edges, on a clean clock as well, so the truncation error
* check is tightened. The option has to be in the netlist: reset drops one
* set from the control section.
.option method=gear trtol=0.2

.control
set num_threads=1

* F(VCTL) in kHz from CKV rising edges after tskip, whole cycles only
set tskip = 10u
set fprev = 0
set vprev = 0
set vlo = -1
set v664 = -1
set vhi = -1
set flo = 0
set fhi = 0
set vddnum = 0
set mono_faults = 0
let mono_next = 1
foreach code 000 040 060 080 090 100 110 120 130 150 999
  if $code eq 999
    alterparam vctl_set = $vddnum
  else
    let vset = $code/100
    alterparam vctl_set = $&vset
  end
  reset
  tran 20n 40u
  let vset = v(vctl)[0]
  let vddrun = v(vs)[0]
  set vddnum = $&vddrun
  let hi = v(ckv) gt 0.9
  let n = length(hi)
  let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let late = time[1,n-1] ge $tskip
  let edges = mean(up*late)*(n-1)
  let f = 0
  if edges ge 2
    meas tran tfirst when v(ckv)=0.9 rise=1 from=$tskip
    meas tran tlast when v(ckv)=0.9 rise=last from=$tskip
    let f = (edges-1)/(tlast-tfirst)/1e3
  end
  if $code eq 999
    echo "f_vdd = $&f"
    set top_khz = $&f
  else
    echo "f_$code = $&f"
  end
  if $code eq 0
    set floor_khz = $&f
  end
  if f lt $fprev*0.999
    set mono_faults = $&mono_next
  end
  let mono_next = $mono_faults + 1
  if $vlo lt 0
    if f ge 400
      set vlo = $vprev
      set flo = $fprev
      set vhi = $&vset
      set fhi = $&f
    end
  end
  if $v664 lt 0
    if f ge 664
      let v664 = $vprev + ( vset - $vprev ) * ln(664 / $fprev) / ln(f / $fprev)
      set v664 = $&v664
    end
  end
  set fprev = $&f
  set vprev = $&vset
end
echo "mono_faults = $mono_faults"
echo "floor_khz = $floor_khz"
echo "top_khz = $top_khz"
echo "vctl_664k_v = $v664"

* VCTL for 400 kHz by log interpolation, then K_F over +-20 mV about it
let v400 = $vlo + ( $vhi - $vlo ) * ln(400 / $flo) / ln( $fhi / $flo )
set v400 = $&v400
set fminus = 0
set fplus = 0
foreach dv -0.02 0.02
  let vset = $v400 + $dv
  alterparam vctl_set = $&vset
  reset
  tran 20n 40u
  meas tran tfirst when v(ckv)=0.9 rise=1 from=$tskip
  meas tran tlast when v(ckv)=0.9 rise=last from=$tskip
  let hi = v(ckv) gt 0.9
  let n = length(hi)
  let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let late = time[1,n-1] ge $tskip
  let edges = mean(up*late)*(n-1)
  let f = (edges-1)/(tlast-tfirst)
  if $dv lt 0
    set fminus = $&f
  else
    set fplus = $&f
  end
end
let kf = ln( $fplus / $fminus ) / 0.04
echo "kf_per_v = $&kf"
let v400 = $v400 + ln(4e5 / sqrt($fplus * $fminus)) / kf
set v400 = $&v400
echo "vctl_400k_v = $v400"

* supply pushing at fixed VCTL, VDD up 25 mV
set fnom = 0
set fup = 0
foreach step 0 0.025
  alterparam vctl_set = $v400
  alterparam dvdd = $step
  reset
  tran 20n 60u
  meas tran tfirst when v(ckv)=0.9 rise=1 from=$tskip
  meas tran tlast when v(ckv)=0.9 rise=last from=$tskip
  let hi = v(ckv) gt 0.9
  let n = length(hi)
  let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let late = time[1,n-1] ge $tskip
  let edges = mean(up*late)*(n-1)
  let f = (edges-1)/(tlast-tfirst)
  if $step eq 0
    set fnom = $&f
  else
    set fup = $&f
  end
end
let push = ln( $fup / $fnom ) / 0.025
echo "push_per_v = $&push"

* near 400 kHz: current, inner nodes, edge counts, sequencer
alterparam dvdd = 0
alterparam vctl_set = $v400
reset
save v(ckv) v(clkq) v(xvco.a1) v(xvco.vl) v(xvco.pb) v(xvco.rx) v(floor) v(rail) v(vctl) v(vs) i(vmvco) @m.xvco.xfol.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvco.xc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvco.xpd.msky130_fd_pr__pfet_01v8_lvt[id]
rusage cputime
tran 20n 80u
rusage cputime
meas tran tfirst when v(ckv)=0.9 rise=1 from=$tskip
meas tran tlast when v(ckv)=0.9 rise=last from=$tskip
meas tran ivco avg i(vmvco) from=tfirst to=tlast
meas tran vl_v avg v(xvco.vl) from=tfirst to=tlast
meas tran rail_v avg v(rail) from=tfirst to=tlast
meas tran rx_v avg v(xvco.rx) from=tfirst to=tlast
meas tran floor_v avg v(floor) from=tfirst to=tlast
meas tran pbias_v avg v(xvco.pb) from=tfirst to=tlast
meas tran ring_low_v min v(xvco.a1) from=tfirst to=tlast
meas tran ring_high_v max v(xvco.a1) from=tfirst to=tlast
let ifolv = @m.xvco.xfol.msky130_fd_pr__nfet_01v8_lvt[id]
let ictlv = @m.xvco.xc.msky130_fd_pr__nfet_01v8_lvt[id]
let ipbv = @m.xvco.xpd.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran ifol avg ifolv from=tfirst to=tlast
meas tran ictl avg ictlv from=tfirst to=tlast
meas tran ipbias avg ipbv from=tfirst to=tlast
let i_vdd_na = ivco*1e9
let i_vl_na = ifol*1e9
let i_ctl_na = ictl*1e9
let i_pbias_na = abs(ipbias)*1e9
echo "i_vdd_na = $&i_vdd_na"
echo "i_vl_na = $&i_vl_na"
echo "i_ctl_na = $&i_ctl_na"
echo "i_pbias_na = $&i_pbias_na"
* CKV edges between the first and last CLKQ rise, four per CLKQ cycle
meas tran tq1 when v(clkq)=0.9 rise=1 from=$tskip
meas tran tqn when v(clkq)=0.9 rise=last from=$tskip
let vlh = vl_v/2
let hi = v(ckv) gt 0.9
let ring = v(xvco.a1) gt vlh
let q = v(clkq) gt 0.9
let n = length(hi)
* The window is shifted back half a CKV period so that each CLKQ rise and the CKV
* rise that clocks it fall on the same side of its ends, whatever the time points.
let ckv_all = mean(((hi[1,n-1] - hi[0,n-2]) gt 0.5)*(time[1,n-1] ge tfirst - 1n)*(time[1,n-1] le tlast + 1n))*(n-1)
let half = (tlast - tfirst)/(ckv_all - 1)/2
let inside = (time[1,n-1] gt tq1 - half) * (time[1,n-1] le tqn - half)
let ckv_edges = mean(((hi[1,n-1] - hi[0,n-2]) gt 0.5)*inside)*(n-1)
let ring_edges = mean(((ring[1,n-1] - ring[0,n-2]) gt 0.5)*inside)*(n-1)
let clkq_cycles = mean(((q[1,n-1] - q[0,n-2]) gt 0.5)*inside)*(n-1)
let edges_per_clkq = ckv_edges/clkq_cycles
echo "ckv_edges = $&ckv_edges"
echo "ring_edges = $&ring_edges"
echo "clkq_cycles = $&clkq_cycles"
echo "edges_per_clkq = $&edges_per_clkq"
let ckv_edges = mean(((hi[1,n-1] - hi[0,n-2]) gt 0.5)*(time[1,n-1] ge tfirst - 1n)*(time[1,n-1] le tlast + 1n))*(n-1)
let f400 = (ckv_edges-1)/(tlast-tfirst)/1e3
echo "f_lock_khz = $&f400"

* CKV edges at a 0.05 ns step
* The run is repeated with a breakpoint every 0.05 ns for 25 ns either side of
* five CKV edges (two periods) found in the run above. Up to the first window it
* is the same run, so the edges fall inside their windows, and only about 5000
* fine points are added. The breakpoints are appended to the reset source's PWL,
* which holds VDD there, so the netlist and the runs above stay as they were.
let vlh = vl_v/2
set vlh = $&vlh
let vmid = $vddnum/2
set vmid = $&vmid
meas tran edge_rise when v(ckv)=$vmid rise=1 from=$tskip
meas tran edge_fall when v(ckv)=$vmid fall=1 from=$&edge_rise
meas tran edge_next when v(ckv)=$vmid rise=1 from=$&edge_fall
let vco_period = edge_next - edge_rise
let first = edge_rise - 25n
let last = first + 2*vco_period
let tend = last + 50n
let third = edge_rise + 2*vco_period
set first = $&first
set last = $&last
set tend = $&tend
set third = $&third
reset
let held = @vrst[pwl]
let point = vector(10016) - 6
let pair = floor(point/2)
let window = floor(pair/1001)
let rising = 1 - (window - 2*floor(window/2))
let start = rising*edge_rise + (1 - rising)*edge_fall + floor(window/2)*vco_period - 25n
let odd = point - 2*pair
let corners = (1 - odd)*(start + (pair - window*1001)*50p) + odd*held[5]
foreach k 0 1 2 3 4 5
  let corners[$k] = held[$k]
end
alter @vrst[pwl] = corners
save v(ckv) v(xvco.a1)
tran 20n $tend
let v10 = 0.1*$vddnum
let v90 = 0.9*$vddnum
meas tran t_ckv_rise trig v(ckv) val=$&v10 rise=1 td=$first targ v(ckv) val=$&v90 rise=1 td=$first
meas tran t_ckv_fall trig v(ckv) val=$&v90 fall=1 td=$first targ v(ckv) val=$&v10 fall=1 td=$first
meas tran edge_third when v(ckv)=$vmid rise=3 from=$first
let ckv_rise_ns = t_ckv_rise*1e9
let ckv_fall_ns = t_ckv_fall*1e9
echo "ckv_rise_ns = $&ckv_rise_ns"
echo "ckv_fall_ns = $&ckv_fall_ns"

* crossings of VDD/2 over the two periods, counted on the ring
let hi = v(ckv) gt $vmid
let ring = v(xvco.a1) gt $vlh
let n = length(hi)
let inside = (time[1,n-1] ge $first)*(time[1,n-1] lt $last)
let crossings = mean(abs(hi[1,n-1] - hi[0,n-2])*inside)*(n-1)
let periods = mean(((ring[1,n-1] - ring[0,n-2]) gt 0.5)*inside)*(n-1)
let ckv_crossings_per_period = crossings/periods
echo "ckv_crossings_per_period = $&ckv_crossings_per_period"

* step proof: longest step while CKV moves, and the edge shift from the first run
let moving = (abs(v(ckv)[1,n-1] - $vmid) lt 0.45*$vddnum)*inside
let edge_step_ns = vecmax((time[1,n-1] - time[0,n-2])*moving)*1e9
let edge_shift_ns = (edge_third - $third)*1e9
echo "edge_step_ns = $&edge_step_ns"
echo "edge_shift_ns = $&edge_shift_ns"
rusage totcputime
.endc
.end
