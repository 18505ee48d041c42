# Synthesis of the sequencer onto sky130_fd_sc_hd with the typical Liberty.
# Run from the work tree root: TMPDIR=/tmp yosys -c rtl/seq.tcl
# The Liberty path comes from $PDK_ROOT; the netlist goes to build/seq/seq.v.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Kit cells as black boxes with pin directions, so that checks see the drivers.
read_liberty -lib $lib
read_verilog -sv rtl/seq.sv
hierarchy -check -top seq
synth -top seq -flatten

# Flip-flops with asynchronous reset and set go onto kit reset/set flops,
# the rest of the logic onto kit gates. Low-power flow cells (lpflow_*) are
# left out; they are meant for power-gating, not plain logic.
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge

# Constants, if any, come from one tie cell.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

stat -liberty $lib
check -assert
file mkdir build/seq
write_verilog -noattr -noexpr build/seq/seq.v
