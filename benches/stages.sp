TDA stages, block run

* corner and cells of the run folder, then the stimulus and measures beside this deck
.include header.spice
.include cells.spice
.include stimulus/stages.inc
.include stimulus/stages_meas.inc

* supplies: the output load buffers have their own
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* stage 1 feeding stage 2 as tda_top connects them
xs1 in_p in_n s2p s2n sleep clamp_n vdd 0 tda_stage1
xs2 s2p s2n out_p out_n sleep clamp_n vdd 0 tda_stage2

* output clamps of the top level, held off
xclampp out_p 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampn out_n 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loads: a buf_4 input and 20 fF on each output
xloadp out_p 0 0 vload vload loadp sky130_fd_sc_hd__buf_4
xloadn out_n 0 0 vload vload loadn sky130_fd_sc_hd__buf_4
cloadp out_p 0 20f
cloadn out_n 0 20f

* KLU solver
.options klu

.control
tran 5p 49.5n

* run cost for make bench-cost, then stop: in batch mode ngspice would otherwise evaluate the
* measures a second time and print its run time twice
rusage tranpoints totalcputime
quit
.endc
.end
