Eldtick sequencer count and reset testbench
.include build/seq/seq.spice
.include spice/csw.spice
.include spice/vco.spice

* VCTL near 400 kHz at tt; eldtick.counter passes each corner's value
.param vctl_set=0.828

* timing: the VCO settles with RST_N low, then resets at fixed CKV phases
* counted from the first CKV rise after t_settle, for about 100 CKV periods
.csparam t_settle=10u
.csparam t_limit=320u
.csparam supply={vdd}

vsup vdd 0 {vdd}

* the VCO on ideal FLOOR and RAIL currents, its CKV straight into the sequencer
ifloor vdd floor 4n
irail vdd rail 4n
vctl vctl 0 {vctl_set}
xvco vdd 0 vctl floor rail clkv vco

* RST_N: low from the start, released, then asserted and released again
* The control section writes each edge during the run, too late for the source
* to schedule its corners, so the grid's RST_N windows put points on them.
vrst rq 0 pwl(0 0 1 0)
rrst rq rst_n 1k
crst rst_n 0 10f

xseq clkv rst_n ph_chg ph_shr ph_dis clkq vdd 0 seq

* CLK buffer as in eldtick.spice, into one clock-buffer input and 50 fF
xclk clkq 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xload clk 0 0 vdd vdd clkload sky130_fd_sc_hd__clkbuf_1
cclk clk 0 50f

* phase loads: the csw block's driver inputs and wire
xic1 vdd 0 ph_chg chg_b csw_inv
xnd vdd 0 ph_chg 0 nd csw_nor2
xis vdd 0 ph_shr shr_b csw_inv
xix vdd 0 ph_dis dis_b csw_inv
cwc ph_chg 0 3f
cws ph_shr 0 3f
cwd ph_dis 0 3f

* time-point source, idle until the control section fills it
vgrid grid 0 pwl(0 0 1 0)

* ring kick, the symmetric operating point does not start by itself
.ic v(xvco.a1)=0
* Same integration as the loop benches: Gear with a tight truncation check.
.option method=gear trtol=0.2

.control
set num_threads=1

* fine steps around CKV and RST_N edges
* The flops are only trusted at a short step around their clock, and PWL
* corners are breakpoints, so the grid source puts one every 0.05 ns near each
* edge while the rest of the run takes up to 20 ns. The free VCO's edges wander
* by a few ns over tens of periods, so the run stops at every CKV crossing and
* rewrites the grid from there.
let half = supply/2
let newest = 0
let middle = 0
let oldest = 0
let edges = 0
let rises = -1
let predicted = 0
let here = 0
let here_size = 0
let ahead = 0
let ahead_size = 0
let reset_start = 0
let ending = 0

* A source looks for its next corner only once the last one it scheduled has
* passed, so corners every 200 ns keep the grid awake until its first window.
let point = vector(2*floor(t_limit/200n))
let corners = (1 - (point - 2*floor(point/2)))*floor(point/2)*200n
alter @vgrid[pwl] = corners

save v(clkv) v(rst_n) v(xseq.q1) v(clkq) v(clk) v(ph_chg) v(ph_shr) v(ph_dis)
stop when v(clkv) > $&half
tran 20n $&t_limit
while ending eq 0
  let last = length(time) - 1
  let prior = last - 1
  let after = v(clkv)[last]
  let before = v(clkv)[prior]
  let now = time[last]
  let crossed = (after - half)*(before - half) le 0
  let rising = after gt half

  * next edge from the last half period of the same kind
  * Its window has a margin of 1 ns plus twice the last miss, before the edge
  * and after its first 10 ns.
  if crossed
    let oldest = middle
    let middle = newest
    let newest = time[prior] + (half - before)*(now - time[prior])/(after - before)
    let edges = edges + 1
    let miss = abs(newest - predicted)
    let lead = 1n + 2*miss
    let lead = (lead + 10n - abs(lead - 10n))/2
    let here = (edges ge 4)*ahead
    let here_size = (edges ge 4)*ahead_size
    let predicted = newest + middle - oldest
    let ahead = predicted - lead
    let ahead_size = floor((2*lead + 10n)/50p) + 1
  end

  * RST_N edges at fixed phases after CKV rises 2, 49 and 53, the end after rise 100
  if crossed and rising and (rises ge 0 or newest gt t_settle)
    let rises = rises + 1
    let cycle = newest - oldest
    let moment = 0
    let low = 0
    if rises eq 2
      let moment = newest + 0.3*cycle
    end
    if rises eq 49
      let moment = newest + 0.6*cycle
      let low = supply
    end
    if rises eq 53
      let moment = newest + 0.3*cycle
    end
    if moment gt 0
      let corners = vector(4)*0
      let corners[0] = moment
      let corners[1] = low
      let corners[2] = moment + 10n
      let corners[3] = supply - low
      alter @vrst[pwl] = corners
      let reset_start = moment - 0.5n
    end
    if rises eq 100
      let ending = 1
      let finish = newest + 0.5*cycle
    end
  end

  * grid from t_settle on
  * It holds this edge's window and then the next edge's and a pending RST_N
  * window, from 0.5 ns before to 30 ns after that edge, in time order.
  if crossed and edges ge 3 and newest gt t_settle
    let pending = reset_start + 30.5n gt now
    let early = pending*(reset_start lt ahead)
    let second = early*reset_start + (1 - early)*ahead
    let second_size = early*611 + (1 - early)*ahead_size
    let third = early*ahead + (1 - early)*reset_start
    let third_size = pending*(611 + ahead_size - second_size)
    let point = vector(2*(here_size + second_size + third_size))
    let pair = floor(point/2)
    let block = (pair ge here_size) + (pair ge here_size + second_size)
    let start = (block eq 0)*here + (block eq 1)*second + (block eq 2)*third
    let offset = (block ge 1)*here_size + (block eq 2)*second_size
    let corners = (1 - (point - 2*pair))*(start + (pair - offset)*50p)
    alter @vgrid[pwl] = corners
  end

  delete all
  if ending
    stop when time > $&finish
  else
    if rising
      stop when v(clkv) < $&half
    else
      stop when v(clkv) > $&half
    end
  end
  if now ge t_limit
    let ending = 2
  else
    resume
  end
end

set wr_singlescale
set wr_vecnames
wrdata counter.data v(clkv) v(rst_n) v(xseq.q1) v(clkq) v(clk) v(ph_chg) v(ph_shr) v(ph_dis)
.endc
.end
