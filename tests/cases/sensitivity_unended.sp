* Sensitivity parser case: a subcircuit without .ends

.subckt case_top A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
