Eldtick sequencer count and reset testbench
.include build/seq/seq.spice
.include spice/csw.spice

* CKV edges (10 to 90 %) and the source resistance at tt; eldtick.counter
* passes each corner's values
.param ckv_rise=0.090n ckv_fall=0.082n r_ckv=7.4k

* timing: 400 kHz, first CKV rise at t_first, resets at fixed CKV phases
.param period=2.5u t_first=1u
.param t_release1={t_first + 2.3*period}
.param t_assert2={t_first + 49.6*period}
.param t_release2={t_first + 53.3*period}
.csparam period={period}
.csparam t_first={t_first}
.csparam t_release1={t_release1}
.csparam t_assert2={t_assert2}
.csparam t_release2={t_release2}
.csparam t_stop={t_first + 100.5*period}

vsup vdd 0 {vdd}

* CKV: trapezoid repeated from t_first, 10 to 90 % times as the VCO's
vckv ckvs 0 pwl(0 0 {t_first} 0 {t_first + ckv_rise/0.8} {vdd}
+ {t_first + period/2} {vdd} {t_first + period/2 + ckv_fall/0.8} 0 {t_first + period} 0) r={t_first}
rckv ckvs clkv {r_ckv}

* RST_N: low from the start, released, then asserted and released again
vrst rq 0 pwl(0 0 {t_release1} 0 {t_release1 + 10n} {vdd} {t_assert2} {vdd}
+ {t_assert2 + 10n} 0 {t_release2} 0 {t_release2 + 10n} {vdd})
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

* time-point sources, idle until the control section fills them
vgrid grid 0 pwl(0 0 1 0)
vgridr gridr 0 pwl(0 0 1 0)

* Same integration as the loop benches: Gear with a tight truncation check.
.option method=gear trtol=0.2

.control
set num_threads=1

* breakpoints every 0.05 ns from 0.5 ns before to 10 ns after each CKV edge
* The flops are only trusted at a short step around their clock, and PWL
* corners are breakpoints, so the step there is 0.05 ns at most while the
* rest of the run takes up to 20 ns.
let point = vector(2*211*202)
let pair = floor(point/2)
let edge = floor(pair/211)
let start = t_first + edge*period/2 - 0.5n
let corners = (1 - (point - 2*pair))*(start + (pair - edge*211)*50p)
alter @vgrid[pwl] = corners

* the same from 0.5 ns before to 30 ns after each RST_N edge
let point = vector(2*611*3)
let pair = floor(point/2)
let edge = floor(pair/611)
let start = (edge eq 0)*t_release1 + (edge eq 1)*t_assert2 + (edge eq 2)*t_release2 - 0.5n
let corners = (1 - (point - 2*pair))*(start + (pair - edge*611)*50p)
alter @vgridr[pwl] = corners

save v(clkv) v(rst_n) v(xseq.q1) v(clkq) v(clk) v(ph_chg) v(ph_shr) v(ph_dis)
let stop = t_stop
tran 20n $&stop

set wr_singlescale
set wr_vecnames
wrdata counter.data v(clkv) v(rst_n) v(xseq.q1) v(clkq) v(clk) v(ph_chg) v(ph_shr) v(ph_dis)
.endc
.end
