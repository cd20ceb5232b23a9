* Sensitivity parser case: an include that does not exist

.include sensitivity_nowhere.sp

.subckt case_top A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends case_top
