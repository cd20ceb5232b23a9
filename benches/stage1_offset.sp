TDA stage 1 input-referred offset

.include ip/tda_stage1.sp
.include ip/tda_stage2.sp
.include benches/stimulus/stage1_offset.inc

vdd vdd 0 {vdd}

* stage 1, loaded by stage 2 awake and unclamped as in tda_top
xs1 in_p in_n s2p s2n sleep clamp_n vdd 0 tda_stage1
xs2 s2p s2n out_p out_n sleep clamp_n vdd 0 tda_stage2
cloadp out_p 0 20f
cloadn out_n 0 20f

* KLU solver
.options klu

.control
save v(in_p) v(in_n) v(s2p) v(s2n) v(clamp_n)
tran 5p 21.5n

* waveforms for benches/transfer.py
let s2_p = v(s2p)
let s2_n = v(s2n)
set wr_singlescale
set wr_vecnames
wrdata stage1_offset.dat v(in_p) v(in_n) s2_p s2_n v(clamp_n)

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
