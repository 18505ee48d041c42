Eldtick whole oscillator in its SoC fixture
.include spice/eldtick.spice
* Gear, since trapezoidal rings on the fast digital edges
.option method=gear
* At the default reltol of 1e-3 the error on V_H moves VCTL at random, and the CLK
* period of the extracted core wanders by 150 ppm at ff_hot, beyond the lock test.
.option reltol=3e-4
.param code=38 code_after=38 t_step=1 iref=100n v_start=0 t_release=310u rst_high=0 vsq=0 t_sq=1

* supply: 10 us ramp from v_start, 1 ohm, optional square of vsq from t_sq
vsup vs 0 pwl(0 {v_start} 10u {vdd})
vsq vq vs pulse(0 {vsq} {t_sq} 1n 1n 499n 1u)
rsup vq vdd 1

* power-on reset, released at t_release, or high throughout with rst_high
vpor porq 0 pwl(0 {rst_high*vdd} {t_release} {rst_high*vdd} {t_release+10n} {vdd})
rrst porq RST_N 1k
crst RST_N 0 10f

* I_REF sink: kit NMOS mirror from an ideal source, cannot pull the pin below VSS
iref vdd ng {iref}
xmr1 ng ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 iref_sink ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpin IREF iref_sink 0

* static TRIM pins through 10k, code_after once tstep is high (from t_step)
vstep tstep 0 pwl(0 0 {t_step} 0 {t_step+1n} 1)
bt0 tq0 0 v = v(vdd)*(floor((v(tstep) < 0.5 ? code : code_after)/1) - 2*floor((v(tstep) < 0.5 ? code : code_after)/2))
bt1 tq1 0 v = v(vdd)*(floor((v(tstep) < 0.5 ? code : code_after)/2) - 2*floor((v(tstep) < 0.5 ? code : code_after)/4))
bt2 tq2 0 v = v(vdd)*(floor((v(tstep) < 0.5 ? code : code_after)/4) - 2*floor((v(tstep) < 0.5 ? code : code_after)/8))
bt3 tq3 0 v = v(vdd)*(floor((v(tstep) < 0.5 ? code : code_after)/8) - 2*floor((v(tstep) < 0.5 ? code : code_after)/16))
bt4 tq4 0 v = v(vdd)*(floor((v(tstep) < 0.5 ? code : code_after)/16) - 2*floor((v(tstep) < 0.5 ? code : code_after)/32))
bt5 tq5 0 v = v(vdd)*(floor((v(tstep) < 0.5 ? code : code_after)/32) - 2*floor((v(tstep) < 0.5 ? code : code_after)/64))
rt0 tq0 TRIM0 10k
rt1 tq1 TRIM1 10k
rt2 tq2 TRIM2 10k
rt3 tq3 TRIM3 10k
rt4 tq4 TRIM4 10k
rt5 tq5 TRIM5 10k
ct0 TRIM0 0 100f
ct1 TRIM1 0 100f
ct2 TRIM2 0 100f
ct3 TRIM3 0 100f
ct4 TRIM4 0 100f
ct5 TRIM5 0 100f

* IP supply current through an ammeter
vip vdd vdd_ip 0
xdut vdd_ip 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N clk eldtick

* CLK load: one clock-buffer input and 50 fF
xload clk 0 0 vdd vdd clkload sky130_fd_sc_hd__clkbuf_1
cclk clk 0 50f
.end
