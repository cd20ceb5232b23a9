* Sensitivity parser case: an expression on a parameter that is not defined

.subckt case_top A Y VDD VSS wb=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={2*wnone} l=0.15
.ends case_top
