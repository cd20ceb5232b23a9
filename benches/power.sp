TDA supply power of each block at 250 MS/s

.include ip/tda_stage1.sp
.include ip/tda_stage2.sp
.include build/logic/tda_seq.sp
.include benches/stimulus/sweep.inc

* supply, a sense source into each block, and the output load buffers' own supply
vdd vdd 0 {vdd}
vseq vdd vdd_seq 0
vstage1 vdd vdd_s1 0
vstage2 vdd vdd_s2 0
vtop vdd vdd_top 0
vload vload 0 {vdd}

* the blocks of tda_top, each on its own sense source
xseq clk rst_n en sleep clamp1 clamp2 ready vdd_seq 0 tda_seq
xs1 in_p in_n s2p s2n sleep clamp1 vdd_s1 0 tda_stage1
xs2 s2p s2n out_p out_n sleep clamp2 vdd_s2 0 tda_stage2
xhold clamp2 hold vdd_top 0 tda_inv wn=0.5 wp=1
xclampp out_p hold 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampn out_n hold 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loads as benches/fixture.inc places them
xloadp out_p 0 0 vload vload loadp sky130_fd_sc_hd__buf_4
xloadn out_n 0 0 vload vload loadn sky130_fd_sc_hd__buf_4
cloadp out_p 0 20f
cloadn out_n 0 20f
cready ready 0 20f

* KLU solver
.options klu

.control
save i(vdd) i(vseq) i(vstage1) i(vstage2) i(vtop) v(vdd)
tran 5p 85.5n

* power of each block over the sweep's 17 conversions, the sweep bench's window
meas tran rail avg v(vdd) from=13.5n to=81.5n
meas tran supply avg i(vdd) from=13.5n to=81.5n
meas tran sequencer avg i(vseq) from=13.5n to=81.5n
meas tran stage1 avg i(vstage1) from=13.5n to=81.5n
meas tran stage2 avg i(vstage2) from=13.5n to=81.5n
meas tran top avg i(vtop) from=13.5n to=81.5n
let power_mw = -supply * rail * 1000
let stage1_mw = stage1 * rail * 1000
let stage2_mw = stage2 * rail * 1000
let sequencer_mw = sequencer * rail * 1000
let top_mw = top * rail * 1000
let parts_mw = stage1_mw + stage2_mw + sequencer_mw + top_mw
print power_mw stage1_mw stage2_mw sequencer_mw top_mw parts_mw

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
