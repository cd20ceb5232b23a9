TDA transfer sweep at 250 MS/s

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/sweep.inc

* KLU solver
.options klu

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(vdd) v(xdut.s2p) v(xdut.s2n) i(vdd)
+ v(xdut.xs2.qa) v(xdut.xs2.qba) v(xdut.xs2.qb) v(xdut.xs2.qbb) v(xdut.xs2.vddv)
+ v(xdut.xs2.xdelay.fall_sp) v(xdut.xs2.xdelay.fall_lp) v(xdut.xs2.xdelay.fall_sn) v(xdut.xs2.xdelay.fall_ln)
tran 5p 85.5n

* power over the 17 conversions
meas tran supply avg i(vdd) from=13.5n to=81.5n
meas tran rail avg v(vdd) from=13.5n to=81.5n
let power_mw = -supply * rail * 1000
print power_mw

* waveforms for benches/transfer.py
let s2_p = v(xdut.s2p)
let s2_n = v(xdut.s2n)
let s2_qa = v(xdut.xs2.qa)
let s2_qba = v(xdut.xs2.qba)
let s2_qb = v(xdut.xs2.qb)
let s2_qbb = v(xdut.xs2.qbb)
let s2_fall_sp = v(xdut.xs2.xdelay.fall_sp)
let s2_fall_lp = v(xdut.xs2.xdelay.fall_lp)
let s2_fall_sn = v(xdut.xs2.xdelay.fall_sn)
let s2_fall_ln = v(xdut.xs2.xdelay.fall_ln)
let s2_vddv = v(xdut.xs2.vddv)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(in_p) v(in_n) v(out_p) v(out_n) s2_p s2_n s2_qa s2_qba s2_qb s2_qbb
+ s2_fall_sp s2_fall_lp s2_fall_sn s2_fall_ln s2_vddv

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
