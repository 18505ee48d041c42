# Sequencer: RTL -> Yosys gate netlist -> SPICE subcircuit of sky130_fd_sc_hd cells.
# Included by the top Makefile; paths are relative to the work tree root.

PDK_ROOT ?= /opt/pdk
SEQ_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB := $(SEQ_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(SEQ_HD)/spice/sky130_fd_sc_hd.spice
YOSYS ?= yosys
PYTHON ?= python3

# Verilog port = SPICE pin, in subcircuit pin order (VDD VSS follow).
SEQ_PORTS := clk_vco=CLKV rst_n=RST_N ph_chg=PH_CHG ph_shr=PH_SHR ph_dis=PH_DIS clk_out=CLKQ

.PHONY: seq
seq: build/seq/seq.spice

build/seq/seq.v: rtl/seq.sv rtl/seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/seq/yosys.log -c rtl/seq.tcl

build/seq/seq.spice: build/seq/seq.v tools/verilog2spice.py
	$(PYTHON) tools/verilog2spice.py $< $@ --cells $(SEQ_CELLS) \
	  $(foreach p,$(SEQ_PORTS),--port $(p))
