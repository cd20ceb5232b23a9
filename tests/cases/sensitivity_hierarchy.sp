* Sensitivity parser case: nested instances, parameter expressions and an nf device

.include sensitivity_leaf.sp

.subckt case_top A Y VDD VSS
x1 A mid VDD VSS case_buffer wb=2
* wide device in four fingers
xwide Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
+ ad=0.58 as=0.58 pd=9.16 ps=9.16
cwire mid VSS 1.5f
.ends case_top
