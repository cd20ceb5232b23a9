# Synthesis of tda_seq to sky130_fd_sc_hd

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $root/build/logic

# Read the cells and the design
read_liberty -lib $liberty
read_slang $root/rtl/tda_seq.sv --top tda_seq
hierarchy -check -top tda_seq
yosys proc

# Keep READY and CLAMP1_N on flops of their own. They always hold the same
# value, and opt_merge would otherwise put both output loads on one flop.
setattr -set keep 1 t:\$adff t:\$aldff

# Synthesise generic logic, keeping the hand-picked state encoding
synth -top tda_seq -flatten -nofsm

# Map flops and gates to the kit
# Leave out the multi-supply lpflow cells and the probe cells, as the flow does.
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt -purge

# Tie constants to conb cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Check and write the netlist
splitnets -ports
opt_clean -purge
check -assert -mapped
tee -o $root/build/logic/tda_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $root/build/logic/tda_seq.v
