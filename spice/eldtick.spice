* Eldtick: core, sequencer and CLK buffer
.include build/seq/seq.spice
.subckt eldtick VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N CLK
xcore VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N ph_chg ph_shr ph_dis ckv core
xseq ckv RST_N ph_chg ph_shr ph_dis clkq VDD VSS seq
* minimum-size CLK driver
xclk clkq VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_1
.ends eldtick
