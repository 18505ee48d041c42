Eldtick csw testbench
.include spice/csw.spice
.include build/seq/seq.spice

* supplies, the block on its own source
vsup vdd 0 {vdd}
vblk vdd bvdd 0

* VCO clock 400 kHz, 1 ns edges, buffered into CLKV
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 1.249u 2.5u)
xclkbuf clks 0 0 vdd vdd CLKV sky130_fd_sc_hd__buf_1

* reset released at 4.8 us, away from a clock edge, through 10k
vrst rsts 0 pwl(0 0 4.8u 0 4.801u {vdd})
rrst rsts RST_N 10k

xseq CLKV RST_N PH_CHG PH_SHR PH_DIS CLKQ vdd 0 seq

* IC from a kit PMOS mirror fed by an ideal 100 nA, read in vic
iref gic 0 100n
xmd1 gic gic md vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 md gic vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1 pic gic mo vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 mo gic vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
vic pic IC 0

* V_H load, the amp input device biased as in the amp
iload vdd ts 4n
xload 0 VH ts ts sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut bvdd 0 IC VH SW PH_CHG PH_SHR PH_DIS csw

.option method=gear reltol=1e-4
* Gear with a long step or the default reltol lets the sequencer's dfrtp follow its
* clock (at ff_hot even at 0.2 ns), so both are tightened.

.control
set num_threads=1
save v(vdd) v(CLKV) v(RST_N) v(PH_CHG) v(PH_SHR) v(PH_DIS) v(IC) v(VH) v(ts) v(SW)
+ v(xdut.enc) v(xdut.end) v(xdut.ens) v(xdut.ens_b) v(xdut.enx) i(vic) i(vblk)
tran 1n 78u 0 0.2n
let csw = @c.xdut.xcsw.c1[capacitance]
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
set mid = "$&half"
set lo = "$&low"

* seventh cycle after release, V_H within 0.3 mV of its final value
meas tran t_chg_on when v(PH_CHG)=$mid rise=7
meas tran t_chg_off when v(PH_CHG)=$mid fall=7
meas tran t_shr_on when v(PH_SHR)=$mid rise=7
meas tran t_shr_off when v(PH_SHR)=$mid fall=7
meas tran t_next when v(PH_CHG)=$mid rise=8
meas tran t_shr_prev when v(PH_SHR)=$mid fall=6
meas tran ic_avg avg i(vic) from=$&t_chg_on to=$&t_chg_off
meas tran vsw_peak max v(SW) from=$&t_chg_on to=$&t_shr_on
meas tran vh_before find v(VH) at=$&t_shr_on
meas tran vh_after find v(VH) at=$&t_shr_off
meas tran vh_prev find v(VH) at=$&t_shr_prev
meas tran i_block avg i(vblk) from=$&t_chg_on to=$&t_next
meas tran ic_max max v(IC) from=$&t_chg_on to=$&t_next
meas tran sw_min min v(SW) from=$&t_chg_on to=$&t_next
meas tran ts_v find v(ts) at=$&t_shr_on
let vh_v = vh_after
let expected_v = ic_avg*5u/csw
let ratio = vh_after/expected_v
let csw_pf = csw*1e12
let ic_na = ic_avg*1e9
let share_step_mv = (vh_after - vh_before)*1000
let vh_droop_mv = (vh_prev - vh_before)*1000
let i_block_na = i_block*1e9
echo "vh_v = $&vh_v"
echo "expected_v = $&expected_v"
echo "ratio = $&ratio"
echo "csw_pf = $&csw_pf"
echo "ic_na = $&ic_na"
echo "vsw_peak_v = $&vsw_peak"
echo "share_step_mv = $&share_step_mv"
echo "vh_droop_mv = $&vh_droop_mv"
echo "i_block_na = $&i_block_na"
echo "ic_max_v = $&ic_max"
echo "sw_min_v = $&sw_min"
echo "load_source_v = $&ts_v"

* break before make, gaps at 10% of VDD, positive is a gap
meas tran t_enc_off when v(xdut.enc)=$lo fall=7
meas tran t_end_on when v(xdut.end)=$lo rise=7
meas tran t_ens_on when v(xdut.ens)=$lo rise=7
meas tran t_ens_off when v(xdut.ens)=$lo fall=7
meas tran t_enx_on when v(xdut.enx)=$lo rise=7
let gap_chg_dump_ns = (t_end_on - t_enc_off)*1e9
let gap_chg_share_ns = (t_ens_on - t_enc_off)*1e9
let gap_share_dis_ns = (t_enx_on - t_ens_off)*1e9
echo "gap_chg_dump_ns = $&gap_chg_dump_ns"
echo "gap_chg_share_ns = $&gap_chg_share_ns"
echo "gap_share_dis_ns = $&gap_share_dis_ns"

* switch gates swing rail to rail
meas tran enc_high max v(xdut.enc) from=$&t_chg_on to=$&t_next
meas tran ens_high max v(xdut.ens) from=$&t_chg_on to=$&t_next
meas tran enx_high max v(xdut.enx) from=$&t_chg_on to=$&t_next
meas tran end_high max v(xdut.end) from=$&t_chg_on to=$&t_next
echo "enc_high_v = $&enc_high"
echo "ens_high_v = $&ens_high"
echo "enx_high_v = $&enx_high"
echo "end_high_v = $&end_high"
.endc
.end
