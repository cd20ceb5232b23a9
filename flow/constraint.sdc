# tda_seq timing

current_design tda_seq

# 250 MHz clock from the PLL, whose own buffer drives the six flops
create_clock -name clk -period 4.0 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]

# EN and RST_N come from flops of the same clock
set_input_delay -max 0.8 -clock clk [get_ports {EN RST_N}]
set_input_delay -min 0.1 -clock clk [get_ports {EN RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {EN RST_N}]

# The stages' clamps must switch between 0.2 ns and 1.2 ns after CLK, so that the input edges
# 1.5 ns after CLK meet settled clamps. SLEEP and READY need only settle within the cycle.
set clamps [get_ports {CLAMP1_N CLAMP2_N}]
set_output_delay -max [expr {4.0 - 1.2}] -clock clk $clamps
set_output_delay -max 1.0 -clock clk [get_ports {SLEEP READY}]
set_output_delay -min -0.2 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
