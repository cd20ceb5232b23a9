* Sensitivity parser case: an expression without its closing brace

.subckt case_top A Y VDD VSS wb=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={2*wb l=0.15
.ends case_top
