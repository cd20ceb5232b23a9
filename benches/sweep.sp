TDA transfer sweep at 250 MS/s

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/sweep.inc

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(en) v(vdd) v(xdut.s2p) v(xdut.s2n) i(vdd)
tran 5p 97n

* power over the 17 conversions
meas tran supply avg i(vdd) from=17n to=85n
meas tran rail avg v(vdd) from=17n to=85n
let power_mw = -supply * rail * 1000
print power_mw

* waveforms for benches/transfer.py
let s2_p = v(xdut.s2p)
let s2_n = v(xdut.s2n)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(in_p) v(in_n) v(out_p) v(out_n) v(en) s2_p s2_n
.endc
.end
