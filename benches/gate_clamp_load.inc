* Clamp load of one tda_gate: four NAND2 inputs and 7 fF of wiring

.subckt gate_clamp_load clampd vddv
xnand0 clampd 0 0 0 vddv vddv nand0 sky130_fd_sc_hd__nand2_1
xnand1 clampd 0 0 0 vddv vddv nand1 sky130_fd_sc_hd__nand2_1
xnand2 clampd 0 0 0 vddv vddv nand2 sky130_fd_sc_hd__nand2_1
xnand3 clampd 0 0 0 vddv vddv nand3 sky130_fd_sc_hd__nand2_1
cwire clampd 0 7f
.ends gate_clamp_load
