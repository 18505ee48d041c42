* Eldtick bench fixture: supply, POR, I_REF sink, TRIM pins, CLK load
.param code=38
.param t_rst=20u

* supply through a small series resistance
vsup vs 0 pwl(0 0 10u {vdd})
rsup vs vdd 1

* power-on reset model, releases t_rst after the ramp ends
brst porq 0 v = {vdd}*(time > t_rst)*(v(vdd) > 0.9*{vdd})
rrst porq RST_N 1k
crst RST_N 0 10f

* I_REF sink, kit NMOS mirror from an ideal 100 nA
iref vdd ng 100n
xmr1 ng ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 IREF ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static TRIM pins through 10k
bt0 tq0 0 v = v(vdd)*(floor({code}/1)-2*floor({code}/2))
bt1 tq1 0 v = v(vdd)*(floor({code}/2)-2*floor({code}/4))
bt2 tq2 0 v = v(vdd)*(floor({code}/4)-2*floor({code}/8))
bt3 tq3 0 v = v(vdd)*(floor({code}/8)-2*floor({code}/16))
bt4 tq4 0 v = v(vdd)*(floor({code}/16)-2*floor({code}/32))
bt5 tq5 0 v = v(vdd)*(floor({code}/32)-2*floor({code}/64))
rt0 tq0 TRIM0 10k
rt1 tq1 TRIM1 10k
rt2 tq2 TRIM2 10k
rt3 tq3 TRIM3 10k
rt4 tq4 TRIM4 10k
rt5 tq5 TRIM5 10k

xdut vdd 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N clk eldtick

* CLK load: one clock-buffer input and 50 fF
xload clk 0 0 vdd vdd clkload sky130_fd_sc_hd__clkbuf_1
cclk clk 0 50f
